"""nt_dcv__and2_2: drive 2 = nt_dcv__and2_1's drawing with a 2-finger output stage
(the drawing reads the drive from nesttile.library; same core and loads, rules
'pload' 'and2_2.q' / 'and2_2.q_n' = drive 1's)."""
from nesttile.build import load


def build(name="nt_dcv__and2_2"):
    return load("and2_1").build(name)
