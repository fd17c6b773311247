"""Timing/power characterisation of the cells (ngspice + trimmed SKY130 models).

    from nesttile.char import characterize, CharError
"""
from .models import ModelError, model_include, CORNERS  # noqa: F401
from .char import CharError, characterize, SLEWS, LOADS  # noqa: F401
