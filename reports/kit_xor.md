| cell | width um | kit cells of that width | closest kit cell | XOR area um2 (diff+poly+li1+met1) | equal |
|---|---|---|---|---|---|
| nt_dcv__tapvpwrvgnd_1 | 0.46 | 5 | sky130_fd_sc_hd__tapvgnd_1 | 0.588 | no |
| nt_dcv__fill_1 | 0.46 | 5 | sky130_fd_sc_hd__fill_1 | 0.469 | no |
| nt_dcv__inv_1 | 1.38 | 12 | sky130_fd_sc_hd__inv_1 | 3.272 | no |
| nt_dcv__xor2_1 | 5.06 | 12 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | 19.911 | no |
