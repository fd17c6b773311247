"""DCVSL xor3 with a static output stage of 4 fingers per inverter (drive 4).

The same core as nt_dcv__xor3_1 (the drawing of cells/xor3u, rules 'pload'/'pstack'
'xor3_4.q', 'xor3_4.q_n' = drive 1's loads); only nesttile.outstage grows.
"""
from nesttile.build import load


def build(name="nt_dcv__xor3_4"):
    return load("xor3u_1").draw(name, stage=True, fingers=4)
