| cell | width um | kit cells of that width | closest kit cell | XOR area um2 (diff+poly+li1+met1) | equal |
|---|---|---|---|---|---|
| nt_dcv__tapvpwrvgnd_1 | 0.46 | 5 | sky130_fd_sc_hd__tapvgnd_1 | 0.588 | no |
| nt_dcv__fill_1 | 0.46 | 5 | sky130_fd_sc_hd__fill_1 | 0.469 | no |
| nt_dcv__fill_2 | 0.92 | 3 | sky130_fd_sc_hd__fill_2 | 0.938 | no |
| nt_dcv__fill_4 | 1.84 | 15 | sky130_fd_sc_hd__fill_4 | 1.877 | no |
| nt_dcv__decap_3 | 1.38 | 12 | sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | 3.819 | no |
| nt_dcv__decap_6 | 2.76 | 26 | sky130_fd_sc_hd__lpflow_clkbufkapwr_4 | 9.044 | no |
| nt_dcv__tiehi_1 | 1.38 | 12 | sky130_fd_sc_hd__inv_1 | 3.183 | no |
| nt_dcv__tielo_1 | 1.38 | 12 | sky130_fd_sc_hd__inv_1 | 3.123 | no |
| nt_dcv__inv_1 | 1.38 | 12 | sky130_fd_sc_hd__inv_1 | 3.272 | no |
| nt_dcv__inv_2 | 1.84 | 15 | sky130_fd_sc_hd__fill_4 | 4.496 | no |
| nt_dcv__inv_4 | 2.30 | 21 | sky130_fd_sc_hd__inv_4 | 6.533 | no |
| nt_dcv__buf_1 | 1.84 | 15 | sky130_fd_sc_hd__fill_4 | 4.913 | no |
| nt_dcv__buf_2 | 2.30 | 21 | sky130_fd_sc_hd__nor2b_1 | 6.845 | no |
| nt_dcv__buf_4 | 3.22 | 46 | sky130_fd_sc_hd__o31a_1 | 10.376 | no |
| nt_dcv__s2d_1 | 1.84 | 15 | sky130_fd_sc_hd__fill_4 | 4.933 | no |
| nt_dcv__d2s_1 | 3.22 | 46 | sky130_fd_sc_hd__nor4b_1 | 10.985 | no |
| nt_dcv__xor2_1 | 5.06 | 12 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | 19.926 | no |
| nt_dcv__xor3_1 | 8.28 | 10 | sky130_fd_sc_hd__mux4_2 | 33.08 | no |
| nt_dcv__maj3_1 | 6.44 | 16 | sky130_fd_sc_hd__dlrtn_1 | 24.89 | no |
| nt_dcv__and2_1 | 2.76 | 26 | sky130_fd_sc_hd__lpflow_bleeder_1 | 9.238 | no |
| nt_dcv__ao21_1 | 4.14 | 35 | sky130_fd_sc_hd__mux2_1 | 13.486 | no |
| nt_dcv__mux2_1 | 5.06 | 12 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | 19.131 | no |
| nt_dcv__dff_1 | 11.96 | 6 | sky130_fd_sc_hd__edfxbp_1 | 46.866 | no |
