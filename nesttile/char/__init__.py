"""Timing/power characterisation of the cells (ngspice + trimmed SKY130 models).

    from nesttile.char import characterize, CharError
    python -m nesttile.char.char CELL NETLIST CORNER WORKDIR [OUT.json]
"""
from .models import CORNERS, ModelError, model_include  # noqa: F401

_LAZY = ("CharError", "characterize", "SLEWS", "LOADS")


def __getattr__(name):
    # imported lazily so that `python -m nesttile.char.char` runs without a runpy warning
    if name in _LAZY:
        import importlib
        return getattr(importlib.import_module(".char", __name__), name)
    raise AttributeError(f"module 'nesttile.char' has no attribute {name!r}")
