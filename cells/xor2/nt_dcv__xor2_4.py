"""nt_dcv__xor2_4: drive 4 = nt_dcv__xor2_1's drawing with a 4-finger output stage
(the drawing reads the drive from nesttile.library; same core and loads, rules
'pload' 'xor2_4.q' / 'xor2_4.q_n' = drive 1's)."""
from nesttile.build import load


def build(name="nt_dcv__xor2_4"):
    return load("xor2_1").build(name)
