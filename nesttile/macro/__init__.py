"""8-bit dual-rail ripple adder macro, in two variants (nt_dcv__adder8d dense, nt_dcv__adder8f fast: variant.py), assembled by abutment
from the leaf cells: tile/array generator, netlist, views, simulation."""
