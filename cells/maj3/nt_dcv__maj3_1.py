"""DCVSL majority-of-3 with a static output stage: Y = AB | AC | BC, Y_N = ~Y.

The core is nt_dcv__maj3u_1's drawing (cells/maj3u, one source) with its
ratioed rails as internal nets q / q_n (loads rules.pload/pstack 'maj3_1.q',
'maj3_1.q_n'), and nesttile.outstage on its right: Y = inverted q_n,
Y_N = inverted q, so no external load hangs on the cross-coupled nodes.
"""
from nesttile.build import load


def build(name="nt_dcv__maj3_1"):
    return load("maj3u_1").draw(name, stage=True)
