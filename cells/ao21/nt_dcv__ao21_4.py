"""nt_dcv__ao21_4: drive 4 = nt_dcv__ao21_1's drawing with a 4-finger output stage
(the drawing reads the drive from nesttile.library; same core and loads, rules
'pload' 'ao21_4.q' / 'ao21_4.q_n' = drive 1's)."""
from nesttile.build import load


def build(name="nt_dcv__ao21_4"):
    return load("ao21_1").build(name)
