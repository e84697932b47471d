* vco_core: V2I, tail bias, swing replica, four-stage ECL ring and tap converters

.subckt vco_core VCTRL CODE0 CODE1 CODE2 IZTC TAPP TAPN VBN CLKV VDDA VDDD VSS

* TUNING AND BIAS
xv2i VCTRL CODE0 CODE1 CODE2 IZTC ITAIL VDDA VSS v2i
xbias ITAIL VBN VDDA VSS ring_bias
xreplica IZTC VBN VREFSW VBP VDDA VSS swing_replica

* RING
* Stage 1 takes stage 4 crossed, which gives the inversion of the loop.
xstage1 TAPN TAPP RING1P RING1N VBN VBP VDDA VSS ecl_stage
xstage2 RING1P RING1N RING2P RING2N VBN VBP VDDA VSS ecl_stage
xstage3 RING2P RING2N RING3P RING3N VBN VBP VDDA VSS ecl_stage
xstage4 RING3P RING3N TAPP TAPN VBN VBP VDDA VSS ecl_stage

* TAP CONVERTERS
* Every tap carries one d2s so that the four stages see the same load.
xclock RING2P RING2N VBN CLKV VDDA VDDD VSS d2s
xdummy1 RING1P RING1N VBN DUMMY1 VDDA VDDD VSS d2s
xdummy3 RING3P RING3N VBN DUMMY3 VDDA VDDD VSS d2s
xdummy4 TAPP TAPN VBN DUMMY4 VDDA VDDD VSS d2s

.ends vco_core
