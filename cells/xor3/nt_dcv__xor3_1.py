"""DCVSL xor3 with a static output stage: Y = A ^ B ^ C, Y_N = ~Y.

The core is nt_dcv__xor3u_1's drawing (cells/xor3u, one source) shifted right,
with its ratioed rails as internal nets q / q_n (loads rules.pload/pstack
'xor3_1.q', 'xor3_1.q_n'), and nesttile.outstage on its left: Y = inverted
q_n, Y_N = inverted q, so no external load hangs on the cross-coupled nodes.
"""
from nesttile.build import load


def build(name="nt_dcv__xor3_1"):
    return load("xor3u_1").draw(name, stage=True)
