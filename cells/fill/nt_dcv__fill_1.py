"""Filler, one site: rails, wells and implant bands only, so rows stay continuous."""
from nesttile.geom import Cell


def build(name="nt_dcv__fill_1"):
    c = Cell(name, 1)
    c.frame(devices=True, npc=False)
    return c
