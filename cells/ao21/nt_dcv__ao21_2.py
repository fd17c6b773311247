"""nt_dcv__ao21_2: drive 2 = nt_dcv__ao21_1's drawing with a 2-finger output stage
(the drawing reads the drive from nesttile.library; same core and loads, rules
'pload' 'ao21_2.q' / 'ao21_2.q_n' = drive 1's)."""
from nesttile.build import load


def build(name="nt_dcv__ao21_2"):
    return load("ao21_1").build(name)
