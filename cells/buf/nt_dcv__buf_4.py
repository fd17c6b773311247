"""nt_dcv__buf_4: the two-stage drawing of cells/buf/nt_dcv__buf_1.py with fingers=4
(one script draws every buffer/converter of this family; only the parameters differ)."""
import importlib.util
import os

_SPEC = importlib.util.spec_from_file_location(
    "nt_dcv_buf_family", os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "buf", "nt_dcv__buf_1.py"))
_BUF = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(_BUF)


def build(name="nt_dcv__buf_4"):
    return _BUF.build(name, fingers=4)
