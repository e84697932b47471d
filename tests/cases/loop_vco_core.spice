.subckt vco_core VCTRL CODE0 CODE1 CODE2 IZTC TAPP TAPN VBN CLKV VDDA VDDD VSS
xv2i VCTRL CODE0 CODE1 CODE2 IZTC
+ ITAIL VDDA VSS v2i
xbias ITAIL VBN VDDA VSS ring_bias
.ends vco_core
