"""Decoupling capacitor, 6 sites: the decap_3 drawing (see its docstring)
stretched to 6 sites; one long gate per device."""
import importlib.util
import os


def _decap3():
    p = os.path.join(os.path.dirname(os.path.abspath(__file__)), "nt_dcv__decap_3.py")
    spec = importlib.util.spec_from_file_location("nt_dcv_decap_3_draw", p)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def build(name="nt_dcv__decap_6"):
    return _decap3().draw(name, 6)
