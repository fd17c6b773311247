* nt_dcv__fill_1: no devices; hand-written port list (not extracted)
.subckt nt_dcv__fill_1 VPWR VGND VPB VNB
.ends
