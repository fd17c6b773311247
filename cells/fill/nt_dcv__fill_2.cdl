* nt_dcv__fill_2: no devices; hand-written port list (not extracted)
.subckt nt_dcv__fill_2 VPWR VGND VPB VNB
.ends
