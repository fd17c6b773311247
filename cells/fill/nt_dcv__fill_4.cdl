* nt_dcv__fill_4: no devices; hand-written port list (not extracted)
.subckt nt_dcv__fill_4 VPWR VGND VPB VNB
.ends
