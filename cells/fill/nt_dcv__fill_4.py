"""Filler, 4 sites: rails, wells and implant bands only, so rows stay continuous."""
from nesttile.geom import Cell


def build(name="nt_dcv__fill_4"):
    c = Cell(name, 4)
    c.frame(devices=True, npc=False)
    return c
