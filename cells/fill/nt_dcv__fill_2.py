"""Filler, 2 sites: rails, wells and implant bands only, so rows stay continuous."""
from nesttile.geom import Cell


def build(name="nt_dcv__fill_2"):
    c = Cell(name, 2)
    c.frame(devices=True, npc=False)
    return c
