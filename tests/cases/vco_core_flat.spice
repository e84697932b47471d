* vco_core, extracted by Magic
.subckt vco_core VCTRL CODE0 CODE1 CODE2 IZTC ITAILV ITAILR TAPP TAPN RING1P RING1N RING2P RING2N RING3P RING3N
+ VBN VDDA VSS
Cw0 CODE0 CODE1 1.1e-14
X0 xv2i_nmirror xv2i_x xv2i_ntail VSS sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X9 xstage1_degen VSS VSS rppd l=3.6u w=1u b=0
X12 xreplica_nref xreplica_nref VSS VSS sg13_hv_nmos w=10u l=1u
Xbias_XQ1 ITAILR VBN xbias_degen VSS npn13g2 nx=1
Xstage3_XQ3 xstage3_tail VBN xstage3_degen VSS npn13g2 nx=3
Rfloat0 net_145_59_17 0 1e15
.ends vco_core
.subckt d2s INP INN VBN OUT VDDA VDDD VSS
XQ1 a INP b VSS npn13G2 Nx=1
.ends d2s
