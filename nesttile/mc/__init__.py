"""Local-mismatch Monte Carlo of the DCVSL leaf cells.

    python -m nesttile.mc.run CELL|all --n 1000 --corner tt|ss|all

nesttile.mc.run (flow, CLI, report), nesttile.mc.netlist (extracted-netlist
graph and the planted damages), nesttile.mc.png (histogram PNG writer).
"""
