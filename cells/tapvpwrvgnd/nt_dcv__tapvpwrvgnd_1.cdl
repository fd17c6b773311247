* nt_dcv__tapvpwrvgnd_1: no devices; hand-written port list (not extracted)
.subckt nt_dcv__tapvpwrvgnd_1 VPWR VGND VPB VNB
.ends
