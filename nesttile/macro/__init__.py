"""8-bit dual-rail ripple adder macro (nt_dcv__adder8) assembled by abutment
from the leaf cells: tile/array generator, netlist, views, simulation."""
