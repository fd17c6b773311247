"""RTL -> dual-rail nt_dcv netlist: nesttile.synth.mapping (yosys, single-rail gate set),
nesttile.synth.convert (rail pairs), nesttile.synth.equiv (formal check vs the RTL)."""
