* the four cells of vco_core, as signoff's netlist holds them on the schematic
.subckt v2i VCTRL CODE0 CODE1 CODE2 IZTC ITAIL VDDA VSS
XM1 x VCTRL ntail VSS sg13_hv_nmos w=5u l=1u
XR1 ntail VSS rppd w=1u l=3.6u
.ends v2i
.subckt ring_bias ITAIL VBN VDDA VSS
XQ1 ITAIL VBN DEGEN VSS npn13G2 Nx=1
.ends ring_bias
.subckt swing_replica IZTC VBN VREFSW VBP VDDA VSS
XQ1 VREP VDDA TAIL VSS npn13G2 Nx=1
XM1 nref nref VSS VSS sg13_hv_nmos w=10u l=1u
.ends swing_replica
.subckt ecl_stage INP INN OUTP OUTN VBN VBP VDDA VSS
XQ1 OUTN INP TAIL VSS npn13G2 Nx=1
XQ2 OUTP INN TAIL VSS npn13G2 Nx=1
XQ3 TAIL VBN DEGEN VSS npn13G2
+ Nx=3
XR3 DEGEN VSS rppd w=1u l=3.6u
.ends ecl_stage
.subckt d2s INP INN VBN OUT VDDA VDDD VSS
XQ1 a INP b VSS npn13G2 Nx=1
.ends d2s
