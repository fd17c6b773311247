"""DCVSL xor3 with a static output stage of 2 fingers per inverter (drive 2).

The same core as nt_dcv__xor3_1 (the drawing of cells/xor3u, rules 'pload'/'pstack'
'xor3_2.q', 'xor3_2.q_n' = drive 1's loads); only nesttile.outstage grows.
"""
from nesttile.build import load


def build(name="nt_dcv__xor3_2"):
    return load("xor3u_1").draw(name, stage=True, fingers=2)
