# Row template (generated from nesttile/rules.py by `python -m nesttile.template_doc`)

Row height 2.38 um = 7 x 0.34 um tracks; site `nt_dcv_site` 0.46 um; cells abut left/right and flip (MX) between rows, so every band below is mirrored about the shared rail in the next row.
Signal pins: li1, each containing a 0.17 um window centred on an hd track point (x = 0.23 + 0.46 k, y = 0.17 + 0.34 m). areaid.standardc (81/4) and the outline (236/0) equal the cell box.
Implants stop at the row edge (nsdm at the bottom, psdm at the top, in every cell including the tap), so they are continuous across rows whatever the tap placement.

| band | y0 um | y1 um | rule table entry |
|---|---|---|---|
| VGND met1 rail | -0.240 | 0.240 | `rail.m1_width` |
| VGND li1 rail | -0.085 | 0.085 | `rail.li_width` |
| nsdm | 0.000 | 0.780 | `nsdm.y0/y1` |
| ndiff (nfet, W <= wmax) | 0.235 | 0.655 | `ndiff.y0/wmax` |
| n contact licon | 0.335 | 0.505 | `ncon.y0` |
| met1 channel M0 (mcon) | 0.410 | 0.580 | `m1ch.M0` |
| met1 channel M1 (mcon) | 0.780 | 0.950 | `m1ch.M1` |
| npc | 0.800 | 1.570 | `npc.y0/y1` |
| gate contacts row 1 (nmos) | 0.845 | 1.015 | `pc.row1_y0` |
| nwell (to row edge + ext) | 1.200 | 2.570 | `nwell.y0/top_ext` |
| hvtp | 1.200 | 2.570 | `hvtp.y0` |
| gate contacts row 2 (pmos) | 1.355 | 1.525 | `pc.row2_y0` |
| psdm | 1.590 | 2.380 | `psdm.y0/y1` |
| pdiff (pfet_01v8_hvt, W <= wmax) | 1.715 | 2.135 | `pdiff.y0/wmax` |
| p contact licon | 1.800 | 1.970 | `pcon.y0` |
| met1 channel M4 (mcon) | 1.800 | 1.970 | `m1ch.M4` |
| VPWR li1 rail | 2.295 | 2.465 | `rail.li_width` |
| VPWR met1 rail | 2.140 | 2.620 | `rail.m1_width` |

Drawing of one row (to scale in y; columns are layers):

```
   y um | rails m1  nsdm  ndiff   pc1    npc    pc2   nwell   hvtp   psdm  pdiff 
  2.570 | ######                                                                
  2.510 | ######                                    ###### ######               
  2.450 | ######                                    ###### ######               
  2.390 | ######                                    ###### ######               -- row edge
  2.330 | ######                                    ###### ###### ######        
  2.270 | ######                                    ###### ###### ######        
  2.210 | ######                                    ###### ###### ######        
  2.150 | ######                                    ###### ###### ######        
  2.090 |                                           ###### ###### ###### ###### 
  2.030 |                                           ###### ###### ###### ###### 
  1.970 |                                           ###### ###### ###### ###### 
  1.910 |                                           ###### ###### ###### ###### 
  1.850 |                                           ###### ###### ###### ###### 
  1.790 |                                           ###### ###### ###### ###### 
  1.730 |                                           ###### ###### ###### ###### 
  1.670 |                                           ###### ###### ######        
  1.610 |                                           ###### ###### ######        
  1.550 |                             ######        ###### ######               
  1.490 |                             ###### ###### ###### ######               
  1.430 |                             ###### ###### ###### ######               
  1.370 |                             ###### ###### ###### ######               
  1.310 |                             ######        ###### ######               
  1.250 |                             ######        ###### ######               
  1.190 |                             ######                                    
  1.130 |                             ######                                    
  1.070 |                             ######                                    
  1.010 |                      ###### ######                                    
  0.950 |                      ###### ######                                    
  0.890 |                      ###### ######                                    
  0.830 |                             ######                                    
  0.770 |        ######                                                         
  0.710 |        ######                                                         
  0.650 |        ###### ######                                                  
  0.590 |        ###### ######                                                  
  0.530 |        ###### ######                                                  
  0.470 |        ###### ######                                                  
  0.410 |        ###### ######                                                  
  0.350 |        ###### ######                                                  
  0.290 |        ###### ######                                                  
  0.230 | ###### ######                                                         
  0.170 | ###### ######                                                         
  0.110 | ###### ######                                                         
  0.050 | ###### ######                                                         
 -0.010 | ######                                                                -- row edge
 -0.070 | ######                                                                
 -0.130 | ######                                                                
 -0.190 | ######                                                                
```

## Speed: the ndiff band and the space beside the loads (issue 14)

The template stacks, bottom to top: ndiff (y0 = ndiff.y0), licon.14 to the row-1 gate contacts (nfet gates), poly.2 to the row-2 gate contacts (pfet gates), licon.14 to the pdiff, a 0.42 um pfet_01v8_hvt and its poly.8 endcap, which must stay poly.2/2 inside the row edge (flipped row above).  With both contact rows, the nfet width this row holds is:

| nfet W um | ndiff top | row-1 contact | row-2 contact | pdiff y0 | pmos endcap top | limit (row edge - poly.2/2) | |
|---|---|---|---|---|---|---|---|
| 0.42 | 0.655 | 0.845 | 1.355 | 1.715 | 2.265 | 2.275 | fits |
| 0.65 | 0.885 | 1.075 | 1.585 | 1.945 | 2.495 | 2.275 | does not fit |

So ndiff.wmax stays 0.42 um in the 2.38 um row (the template numbers are unchanged; every cell keeps its sign-off).  Two diffusion strips do not fit either (each needs its own contact band and the difftap.3 space between them).  Drive therefore grows in x: the issue-14 cells put a static output stage (nesttile.outstage: one inverter per rail, 1, 2 or 4 fingers of 0.42/0.42 um = the drive) beside the core, in the same bands -- its gate contacts in row 1 (a row-2 contact would lie under its own pdiff: licon.9 + psdm.5a = 0.235 um), its inputs arriving on met1 channel M1 and at the row-2 contact level (the space beside and under the small loads, where the cores already run their cross-couple), its outputs as li1 columns on hd x-tracks.  Pull-down fingers (parallel nfets in x) would strengthen the ratio further; the drive-2/4 cells keep drive 1's core and loads.


## Every entry of the rule table

| key | value um | rule / derivation |
|---|---|---|
| diff.width | 0.150 | difftap.1 |
| diff.space | 0.270 | difftap.3 |
| diff.nwell_space | 0.340 | difftap.9 |
| nwell.enc_pdiff | 0.180 | difftap.8 |
| nwell.enc_ntap | 0.180 | difftap.10 |
| ptap.nwell_space | 0.130 | difftap.11 |
| tap.butt_len | 0.290 | difftap.4 |
| tap.min_area | 0.0701 um2 | nsd.10b |
| poly.width | 0.150 | poly.1a |
| poly.space | 0.210 | poly.2 |
| poly.diff_space | 0.075 | poly.4 |
| poly.diff_ext | 0.250 | poly.7 |
| poly.endcap | 0.130 | poly.8 |
| licon.size | 0.170 | licon.1 |
| licon.space | 0.170 | licon.2 |
| licon.diff_enc | 0.040 | licon.5a |
| licon.diff_enc_dir | 0.060 | licon.5c |
| licon.tap_enc_dir | 0.120 | licon.7 |
| licon.poly_enc | 0.050 | licon.8 |
| licon.poly_enc_dir | 0.080 | licon.8a |
| licon.gate_space | 0.055 | licon.11 |
| licon.pc_diff_space | 0.190 | licon.14 |
| licon.pc_pdiff_space | 0.235 | licon.9 + psdm.5a |
| licon.npc_enc | 0.045 | licon.6 |
| li.width | 0.170 | li.1 |
| li.space | 0.170 | li.3 |
| li.licon_enc_dir | 0.080 | li.5 |
| li.min_area | 0.0561 um2 | li.6 |
| mcon.size | 0.170 | ct.1 |
| mcon.space | 0.190 | ct.2 |
| m1.width | 0.140 | met1.1 |
| m1.space | 0.140 | met1.2 |
| m1.mcon_enc | 0.030 | met1.4 |
| m1.mcon_enc_dir | 0.060 | met1.5 |
| m1.min_area | 0.0830 um2 | met1.6 |
| nwell.width | 0.840 | nwell.1 |
| nwell.space | 1.270 | nwell.2a |
| hvtp.width | 0.380 | hvtp.1 |
| hvtp.space | 0.380 | hvtp.2 |
| sdm.width | 0.380 | nsdm.2/psdm.2 |
| sdm.space | 0.380 | nsdm.1/psdm.1 |
| sdm.diff_enc | 0.125 | nsd.5a/psd.5a |
| npc.width | 0.270 | npc.1 |
| npc.space | 0.270 | npc.2 |
| grid.mfg | 0.005 | x.1b |
| row.height | 2.380 | tmpl.row: 7 x m1 pitch 340 |
| row.site | 0.460 | tmpl.site: hd li1/met1 x pitch |
| track.x0 | 0.230 | tmpl.track: hd li1 x offset |
| track.y0 | 0.170 | tmpl.track: hd li1 y offset |
| track.pitch_y | 0.340 | tmpl.track: hd li1/met1 y pitch |
| rail.m1_width | 0.480 | tmpl.rail: met1 rails 0.48 centred on cell edges |
| rail.li_width | 0.170 | tmpl.rail: li1 rail = li.1 |
| rail.mcon_pitch | 0.460 | tmpl.rail: rail mcon every site (>= ct.2 + ct.1) |
| cell.diff_margin | 0.135 | tmpl.cell: diff to cell edge = difftap.3/2 |
| cell.poly_margin | 0.105 | tmpl.cell: poly to cell edge = poly.2/2 |
| cell.li_margin | 0.085 | tmpl.cell: li to cell edge = li.3/2 |
| cell.m1_margin | 0.070 | tmpl.cell: met1 to cell edge = met1.2/2 |
| ndiff.y0 | 0.235 | tmpl.ndiff: gate endcap (poly.8) >= row edge + poly.2/2 |
| ndiff.wmax | 0.420 | tmpl.ndiff: top + licon.14 = pc row 1 |
| ndiff.wmin | 0.360 | diff/tap.2: transistor width in a standard cell |
| ncon.y0 | 0.335 | tmpl.ncon: licon bottom, li strap 255..585 |
| ncon.mcon_y0 | 0.410 | tmpl.ncon: mcon bottom, met1 pad >= met1.2 from VGND rail |
| pc.row1_y0 | 0.845 | tmpl.pc: ndiff top max + licon.14 (nmos gates, pads licon.8a in y) |
| pc.row2_y0 | 1.355 | tmpl.pc: row-1 poly pad top + poly.2 + licon.8 (pmos gates, pads licon.8a in x) |
| pdiff.y0 | 1.715 | tmpl.pdiff: pc row 2 top + licon.14 |
| pdiff.wmax | 0.420 | tmpl.pdiff: gate endcap (poly.8) <= row edge - poly.2/2 (flipped neighbour) |
| pdiff.wmin | 0.360 | diff/tap.2: transistor width in a standard cell |
| pcon.y0 | 1.800 | tmpl.pcon: licon bottom; li strap 1720..2050 >= li.3 from row-2 pads and VPWR li rail |
| pcon.mcon_y0 | 1.800 | tmpl.pcon: mcon bottom; met1 pad <= VPWR rail - met1.2 |
| nwell.y0 | 1.200 | tmpl.nwell: ndiff top max + difftap.9 <= y0 <= pdiff y0 - difftap.8 |
| nwell.top_ext | 0.190 | tmpl.nwell: above the row edge like hd (merges with flipped row) |
| hvtp.y0 | 1.200 | tmpl.hvtp: = nwell edge |
| nsdm.y0 | 0.000 | tmpl.nsdm: stops at the row edge so a tap in the flipped row never sees it |
| nsdm.y1 | 0.780 | tmpl.nsdm: ndiff top max + nsd.5a |
| psdm.y0 | 1.590 | tmpl.psdm: pdiff y0 - psd.5a |
| psdm.y1 | 2.380 | tmpl.psdm: stops at the row edge |
| npc.y0 | 0.800 | tmpl.npc: pc row1 - licon.6 (one band for both rows) |
| npc.y1 | 1.570 | tmpl.npc: pc row2 top + licon.6 |
| m1ch.M0 | 0.410 | tmpl.m1: channel 0 mcon bottom (n contacts / row-1 li pulled down) |
| m1ch.M1 | 0.780 | tmpl.m1: channel 1 mcon bottom (inside row-1 li pad; pad >= met1.2 above M0 pads) |
| m1ch.M4 | 1.800 | tmpl.m1: channel 4 mcon bottom (p contacts); pad <= VPWR rail - met1.2 |
| tapcell.tap_w | 0.170 | tmpl.tapcell: tap width in x = licon.1 (licon.7 in y) |
| tapcell.nsdm_y1 | 0.380 | tmpl.tapcell: bottom nsdm strip = nsdm.2 width |
| tapcell.psdm_y0 | 1.925 | tmpl.tapcell: top psdm strip, >= psdm.2 wide up to the row edge |
| tapcell.ntap_y0 | 1.380 | tmpl.tapcell: nwell y0 + difftap.10 |
| pload.xor3u_1.Y | 0.150 | design: issue-5 re-study with the model checks on (wip/sizing_study/REPORT.md): each load two series L 0.15 gates (rules pstack) instead of one L 0.50 gate, whose bin phighvt_model.45 is invalid at ss; passes 1000 mismatch runs at tt and at ss (seeds 1 and 2) at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.48 (L 0.15-0.18) |
| pload.xor3u_1.Y_N | 0.150 | design: issue-5 re-study with the model checks on (wip/sizing_study/REPORT.md): each load two series L 0.15 gates (rules pstack) instead of one L 0.50 gate, whose bin phighvt_model.45 is invalid at ss; passes 1000 mismatch runs at tt and at ss (seeds 1 and 2) at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.48 (L 0.15-0.18) |
| pload.maj3u_1.Y | 0.150 | design: issue-5 re-study with the model checks on (wip/sizing_study/REPORT.md): each load two series L 0.15 gates (rules pstack) instead of one L 0.50 gate, whose bin phighvt_model.45 is invalid at ss; passes 1000 mismatch runs at tt and at ss (seeds 1 and 2) at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.48 (L 0.15-0.18) |
| pload.maj3u_1.Y_N | 0.150 | design: issue-5 re-study with the model checks on (wip/sizing_study/REPORT.md): each load two series L 0.15 gates (rules pstack) instead of one L 0.50 gate, whose bin phighvt_model.45 is invalid at ss; passes 1000 mismatch runs at tt and at ss (seeds 1 and 2) at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.48 (L 0.15-0.18) |
| pload.xor3_1.q | 0.150 | design: issue-5 re-study with the model checks on (wip/sizing_study/REPORT.md): each load two series L 0.15 gates (rules pstack) instead of one L 0.50 gate, whose bin phighvt_model.45 is invalid at ss; passes 1000 mismatch runs at tt and at ss (seeds 1 and 2) at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.48 (L 0.15-0.18) |
| pload.xor3_1.q_n | 0.150 | design: issue-5 re-study with the model checks on (wip/sizing_study/REPORT.md): each load two series L 0.15 gates (rules pstack) instead of one L 0.50 gate, whose bin phighvt_model.45 is invalid at ss; passes 1000 mismatch runs at tt and at ss (seeds 1 and 2) at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.48 (L 0.15-0.18) |
| pload.maj3_1.q | 0.150 | design: issue-5 re-study with the model checks on (wip/sizing_study/REPORT.md): each load two series L 0.15 gates (rules pstack) instead of one L 0.50 gate, whose bin phighvt_model.45 is invalid at ss; passes 1000 mismatch runs at tt and at ss (seeds 1 and 2) at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.48 (L 0.15-0.18) |
| pload.maj3_1.q_n | 0.150 | design: issue-5 re-study with the model checks on (wip/sizing_study/REPORT.md): each load two series L 0.15 gates (rules pstack) instead of one L 0.50 gate, whose bin phighvt_model.45 is invalid at ss; passes 1000 mismatch runs at tt and at ss (seeds 1 and 2) at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.48 (L 0.15-0.18) |
| pload.and2_1.q_n | 0.250 | design: the load that fights the A-B series stack; issue-5 sizing study (wip/sizing_study/REPORT.md): passes 1000 mismatch runs at tt and ss at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.46 (L 0.25-0.50; valid at tt and ss up to L 0.27 only, PFET_HVT_VALID_W420) |
| pload.and2_1.q | 0.150 | design: stays poly.1a; lengthening it too drops the 2x-load fault slowdown below 1.5 (study); bin phighvt_model.48 (L 0.15-0.18) |
| pload.ao21_1.q | 0.250 | design: issue-5 sizing study (wip/sizing_study/REPORT.md): passes 1000 mismatch runs at tt and ss at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.46 (L 0.25-0.50; valid at tt and ss up to L 0.27 only, PFET_HVT_VALID_W420) |
| pload.ao21_1.q_n | 0.250 | design: issue-5 sizing study (wip/sizing_study/REPORT.md): passes 1000 mismatch runs at tt and ss at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.46 (L 0.25-0.50; valid at tt and ss up to L 0.27 only, PFET_HVT_VALID_W420) |
| pload.mux2_1.q | 0.250 | design: issue-5 sizing study (wip/sizing_study/REPORT.md): passes 1000 mismatch runs at tt and ss at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.46 (L 0.25-0.50; valid at tt and ss up to L 0.27 only, PFET_HVT_VALID_W420) |
| pload.mux2_1.q_n | 0.250 | design: issue-5 sizing study (wip/sizing_study/REPORT.md): passes 1000 mismatch runs at tt and ss at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.46 (L 0.25-0.50; valid at tt and ss up to L 0.27 only, PFET_HVT_VALID_W420) |
| pload.xor2_1.q | 0.250 | design: issue-5 sizing study (wip/sizing_study/REPORT.md): passes 1000 mismatch runs at tt and ss at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.46 (L 0.25-0.50; valid at tt and ss up to L 0.27 only, PFET_HVT_VALID_W420) |
| pload.xor2_1.q_n | 0.250 | design: issue-5 sizing study (wip/sizing_study/REPORT.md): passes 1000 mismatch runs at tt and ss at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.46 (L 0.25-0.50; valid at tt and ss up to L 0.27 only, PFET_HVT_VALID_W420) |
| pstack.xor3u_1.Y | 2 (count) | design: issue-5 re-study with the model checks on (wip/sizing_study/REPORT.md): each load two series L 0.15 gates (rules pstack) instead of one L 0.50 gate, whose bin phighvt_model.45 is invalid at ss; passes 1000 mismatch runs at tt and at ss (seeds 1 and 2) at the 1.5x criterion |
| pstack.xor3u_1.Y_N | 2 (count) | design: issue-5 re-study with the model checks on (wip/sizing_study/REPORT.md): each load two series L 0.15 gates (rules pstack) instead of one L 0.50 gate, whose bin phighvt_model.45 is invalid at ss; passes 1000 mismatch runs at tt and at ss (seeds 1 and 2) at the 1.5x criterion |
| pstack.maj3u_1.Y | 2 (count) | design: issue-5 re-study with the model checks on (wip/sizing_study/REPORT.md): each load two series L 0.15 gates (rules pstack) instead of one L 0.50 gate, whose bin phighvt_model.45 is invalid at ss; passes 1000 mismatch runs at tt and at ss (seeds 1 and 2) at the 1.5x criterion |
| pstack.maj3u_1.Y_N | 2 (count) | design: issue-5 re-study with the model checks on (wip/sizing_study/REPORT.md): each load two series L 0.15 gates (rules pstack) instead of one L 0.50 gate, whose bin phighvt_model.45 is invalid at ss; passes 1000 mismatch runs at tt and at ss (seeds 1 and 2) at the 1.5x criterion |
| pstack.xor3_1.q | 2 (count) | design: issue-5 re-study with the model checks on (wip/sizing_study/REPORT.md): each load two series L 0.15 gates (rules pstack) instead of one L 0.50 gate, whose bin phighvt_model.45 is invalid at ss; passes 1000 mismatch runs at tt and at ss (seeds 1 and 2) at the 1.5x criterion |
| pstack.xor3_1.q_n | 2 (count) | design: issue-5 re-study with the model checks on (wip/sizing_study/REPORT.md): each load two series L 0.15 gates (rules pstack) instead of one L 0.50 gate, whose bin phighvt_model.45 is invalid at ss; passes 1000 mismatch runs at tt and at ss (seeds 1 and 2) at the 1.5x criterion |
| pstack.maj3_1.q | 2 (count) | design: issue-5 re-study with the model checks on (wip/sizing_study/REPORT.md): each load two series L 0.15 gates (rules pstack) instead of one L 0.50 gate, whose bin phighvt_model.45 is invalid at ss; passes 1000 mismatch runs at tt and at ss (seeds 1 and 2) at the 1.5x criterion |
| pstack.maj3_1.q_n | 2 (count) | design: issue-5 re-study with the model checks on (wip/sizing_study/REPORT.md): each load two series L 0.15 gates (rules pstack) instead of one L 0.50 gate, whose bin phighvt_model.45 is invalid at ss; passes 1000 mismatch runs at tt and at ss (seeds 1 and 2) at the 1.5x criterion |
| pdecap.decap_3 | 0.250 | design: pmos gate of decap_3, the longest in bin phighvt_model.46 (L 0.25-0.50; valid at tt and ss up to L 0.27 only, PFET_HVT_VALID_W420); centred between its contacts |
| pload.xor3_2.q | 0.150 | design: issue-5 re-study with the model checks on (wip/sizing_study/REPORT.md): each load two series L 0.15 gates (rules pstack) instead of one L 0.50 gate, whose bin phighvt_model.45 is invalid at ss; passes 1000 mismatch runs at tt and at ss (seeds 1 and 2) at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.48 (L 0.15-0.18); drive 2: as drive 1 |
| pload.xor3_4.q | 0.150 | design: issue-5 re-study with the model checks on (wip/sizing_study/REPORT.md): each load two series L 0.15 gates (rules pstack) instead of one L 0.50 gate, whose bin phighvt_model.45 is invalid at ss; passes 1000 mismatch runs at tt and at ss (seeds 1 and 2) at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.48 (L 0.15-0.18); drive 4: as drive 1 |
| pload.xor3_2.q_n | 0.150 | design: issue-5 re-study with the model checks on (wip/sizing_study/REPORT.md): each load two series L 0.15 gates (rules pstack) instead of one L 0.50 gate, whose bin phighvt_model.45 is invalid at ss; passes 1000 mismatch runs at tt and at ss (seeds 1 and 2) at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.48 (L 0.15-0.18); drive 2: as drive 1 |
| pload.xor3_4.q_n | 0.150 | design: issue-5 re-study with the model checks on (wip/sizing_study/REPORT.md): each load two series L 0.15 gates (rules pstack) instead of one L 0.50 gate, whose bin phighvt_model.45 is invalid at ss; passes 1000 mismatch runs at tt and at ss (seeds 1 and 2) at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.48 (L 0.15-0.18); drive 4: as drive 1 |
| pload.maj3_2.q | 0.150 | design: issue-5 re-study with the model checks on (wip/sizing_study/REPORT.md): each load two series L 0.15 gates (rules pstack) instead of one L 0.50 gate, whose bin phighvt_model.45 is invalid at ss; passes 1000 mismatch runs at tt and at ss (seeds 1 and 2) at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.48 (L 0.15-0.18); drive 2: as drive 1 |
| pload.maj3_4.q | 0.150 | design: issue-5 re-study with the model checks on (wip/sizing_study/REPORT.md): each load two series L 0.15 gates (rules pstack) instead of one L 0.50 gate, whose bin phighvt_model.45 is invalid at ss; passes 1000 mismatch runs at tt and at ss (seeds 1 and 2) at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.48 (L 0.15-0.18); drive 4: as drive 1 |
| pload.maj3_2.q_n | 0.150 | design: issue-5 re-study with the model checks on (wip/sizing_study/REPORT.md): each load two series L 0.15 gates (rules pstack) instead of one L 0.50 gate, whose bin phighvt_model.45 is invalid at ss; passes 1000 mismatch runs at tt and at ss (seeds 1 and 2) at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.48 (L 0.15-0.18); drive 2: as drive 1 |
| pload.maj3_4.q_n | 0.150 | design: issue-5 re-study with the model checks on (wip/sizing_study/REPORT.md): each load two series L 0.15 gates (rules pstack) instead of one L 0.50 gate, whose bin phighvt_model.45 is invalid at ss; passes 1000 mismatch runs at tt and at ss (seeds 1 and 2) at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.48 (L 0.15-0.18); drive 4: as drive 1 |
| pload.and2_2.q_n | 0.250 | design: the load that fights the A-B series stack; issue-5 sizing study (wip/sizing_study/REPORT.md): passes 1000 mismatch runs at tt and ss at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.46 (L 0.25-0.50; valid at tt and ss up to L 0.27 only, PFET_HVT_VALID_W420); drive 2: as drive 1 |
| pload.and2_4.q_n | 0.250 | design: the load that fights the A-B series stack; issue-5 sizing study (wip/sizing_study/REPORT.md): passes 1000 mismatch runs at tt and ss at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.46 (L 0.25-0.50; valid at tt and ss up to L 0.27 only, PFET_HVT_VALID_W420); drive 4: as drive 1 |
| pload.and2_2.q | 0.150 | design: stays poly.1a; lengthening it too drops the 2x-load fault slowdown below 1.5 (study); bin phighvt_model.48 (L 0.15-0.18); drive 2: as drive 1 |
| pload.and2_4.q | 0.150 | design: stays poly.1a; lengthening it too drops the 2x-load fault slowdown below 1.5 (study); bin phighvt_model.48 (L 0.15-0.18); drive 4: as drive 1 |
| pload.ao21_2.q | 0.250 | design: issue-5 sizing study (wip/sizing_study/REPORT.md): passes 1000 mismatch runs at tt and ss at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.46 (L 0.25-0.50; valid at tt and ss up to L 0.27 only, PFET_HVT_VALID_W420); drive 2: as drive 1 |
| pload.ao21_4.q | 0.250 | design: issue-5 sizing study (wip/sizing_study/REPORT.md): passes 1000 mismatch runs at tt and ss at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.46 (L 0.25-0.50; valid at tt and ss up to L 0.27 only, PFET_HVT_VALID_W420); drive 4: as drive 1 |
| pload.ao21_2.q_n | 0.250 | design: issue-5 sizing study (wip/sizing_study/REPORT.md): passes 1000 mismatch runs at tt and ss at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.46 (L 0.25-0.50; valid at tt and ss up to L 0.27 only, PFET_HVT_VALID_W420); drive 2: as drive 1 |
| pload.ao21_4.q_n | 0.250 | design: issue-5 sizing study (wip/sizing_study/REPORT.md): passes 1000 mismatch runs at tt and ss at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.46 (L 0.25-0.50; valid at tt and ss up to L 0.27 only, PFET_HVT_VALID_W420); drive 4: as drive 1 |
| pload.mux2_2.q | 0.250 | design: issue-5 sizing study (wip/sizing_study/REPORT.md): passes 1000 mismatch runs at tt and ss at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.46 (L 0.25-0.50; valid at tt and ss up to L 0.27 only, PFET_HVT_VALID_W420); drive 2: as drive 1 |
| pload.mux2_4.q | 0.250 | design: issue-5 sizing study (wip/sizing_study/REPORT.md): passes 1000 mismatch runs at tt and ss at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.46 (L 0.25-0.50; valid at tt and ss up to L 0.27 only, PFET_HVT_VALID_W420); drive 4: as drive 1 |
| pload.mux2_2.q_n | 0.250 | design: issue-5 sizing study (wip/sizing_study/REPORT.md): passes 1000 mismatch runs at tt and ss at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.46 (L 0.25-0.50; valid at tt and ss up to L 0.27 only, PFET_HVT_VALID_W420); drive 2: as drive 1 |
| pload.mux2_4.q_n | 0.250 | design: issue-5 sizing study (wip/sizing_study/REPORT.md): passes 1000 mismatch runs at tt and ss at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.46 (L 0.25-0.50; valid at tt and ss up to L 0.27 only, PFET_HVT_VALID_W420); drive 4: as drive 1 |
| pload.xor2_2.q | 0.250 | design: issue-5 sizing study (wip/sizing_study/REPORT.md): passes 1000 mismatch runs at tt and ss at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.46 (L 0.25-0.50; valid at tt and ss up to L 0.27 only, PFET_HVT_VALID_W420); drive 2: as drive 1 |
| pload.xor2_4.q | 0.250 | design: issue-5 sizing study (wip/sizing_study/REPORT.md): passes 1000 mismatch runs at tt and ss at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.46 (L 0.25-0.50; valid at tt and ss up to L 0.27 only, PFET_HVT_VALID_W420); drive 4: as drive 1 |
| pload.xor2_2.q_n | 0.250 | design: issue-5 sizing study (wip/sizing_study/REPORT.md): passes 1000 mismatch runs at tt and ss at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.46 (L 0.25-0.50; valid at tt and ss up to L 0.27 only, PFET_HVT_VALID_W420); drive 2: as drive 1 |
| pload.xor2_4.q_n | 0.250 | design: issue-5 sizing study (wip/sizing_study/REPORT.md): passes 1000 mismatch runs at tt and ss at the 1.5x criterion while a 2x-wide load still fails; bin phighvt_model.46 (L 0.25-0.50; valid at tt and ss up to L 0.27 only, PFET_HVT_VALID_W420); drive 4: as drive 1 |
| pstack.xor3_2.q | 2 (count) | design: issue-5 re-study with the model checks on (wip/sizing_study/REPORT.md): each load two series L 0.15 gates (rules pstack) instead of one L 0.50 gate, whose bin phighvt_model.45 is invalid at ss; passes 1000 mismatch runs at tt and at ss (seeds 1 and 2) at the 1.5x criterion; drive 2: as drive 1 |
| pstack.xor3_4.q | 2 (count) | design: issue-5 re-study with the model checks on (wip/sizing_study/REPORT.md): each load two series L 0.15 gates (rules pstack) instead of one L 0.50 gate, whose bin phighvt_model.45 is invalid at ss; passes 1000 mismatch runs at tt and at ss (seeds 1 and 2) at the 1.5x criterion; drive 4: as drive 1 |
| pstack.xor3_2.q_n | 2 (count) | design: issue-5 re-study with the model checks on (wip/sizing_study/REPORT.md): each load two series L 0.15 gates (rules pstack) instead of one L 0.50 gate, whose bin phighvt_model.45 is invalid at ss; passes 1000 mismatch runs at tt and at ss (seeds 1 and 2) at the 1.5x criterion; drive 2: as drive 1 |
| pstack.xor3_4.q_n | 2 (count) | design: issue-5 re-study with the model checks on (wip/sizing_study/REPORT.md): each load two series L 0.15 gates (rules pstack) instead of one L 0.50 gate, whose bin phighvt_model.45 is invalid at ss; passes 1000 mismatch runs at tt and at ss (seeds 1 and 2) at the 1.5x criterion; drive 4: as drive 1 |
| pstack.maj3_2.q | 2 (count) | design: issue-5 re-study with the model checks on (wip/sizing_study/REPORT.md): each load two series L 0.15 gates (rules pstack) instead of one L 0.50 gate, whose bin phighvt_model.45 is invalid at ss; passes 1000 mismatch runs at tt and at ss (seeds 1 and 2) at the 1.5x criterion; drive 2: as drive 1 |
| pstack.maj3_4.q | 2 (count) | design: issue-5 re-study with the model checks on (wip/sizing_study/REPORT.md): each load two series L 0.15 gates (rules pstack) instead of one L 0.50 gate, whose bin phighvt_model.45 is invalid at ss; passes 1000 mismatch runs at tt and at ss (seeds 1 and 2) at the 1.5x criterion; drive 4: as drive 1 |
| pstack.maj3_2.q_n | 2 (count) | design: issue-5 re-study with the model checks on (wip/sizing_study/REPORT.md): each load two series L 0.15 gates (rules pstack) instead of one L 0.50 gate, whose bin phighvt_model.45 is invalid at ss; passes 1000 mismatch runs at tt and at ss (seeds 1 and 2) at the 1.5x criterion; drive 2: as drive 1 |
| pstack.maj3_4.q_n | 2 (count) | design: issue-5 re-study with the model checks on (wip/sizing_study/REPORT.md): each load two series L 0.15 gates (rules pstack) instead of one L 0.50 gate, whose bin phighvt_model.45 is invalid at ss; passes 1000 mismatch runs at tt and at ss (seeds 1 and 2) at the 1.5x criterion; drive 4: as drive 1 |
