"""DCVSL majority-of-3 with a static output stage of 4 fingers per inverter (drive 4).

The same core as nt_dcv__maj3_1 (the drawing of cells/maj3u, rules 'pload'/'pstack'
'maj3_4.q', 'maj3_4.q_n' = drive 1's loads); only nesttile.outstage grows.
"""
from nesttile.build import load


def build(name="nt_dcv__maj3_4"):
    return load("maj3u_1").draw(name, stage=True, fingers=4)
