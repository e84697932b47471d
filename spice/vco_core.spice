* vco_core: V2I, tail bias, swing replica and four-stage ECL ring, the block drawn in Magic

.subckt vco_core VCTRL CODE0 CODE1 CODE2 IZTC ITAILV ITAILR TAPP TAPN RING1P RING1N RING2P RING2N RING3P RING3N
+ VBN VDDA VSS

* TUNING AND BIAS
* The V2I output and the tail bias input leave the block apart and are joined one level up,
* where a bench can sense the tail current between them.
xv2i VCTRL CODE0 CODE1 CODE2 IZTC ITAILV VDDA VSS v2i
xbias ITAILR VBN VDDA VSS ring_bias
xreplica IZTC VBN VREFSW VBP VDDA VSS swing_replica

* RING
* Stage 1 takes stage 4 crossed, which gives the inversion of the loop.
xstage1 TAPN TAPP RING1P RING1N VBN VBP VDDA VSS ecl_stage
xstage2 RING1P RING1N RING2P RING2N VBN VBP VDDA VSS ecl_stage
xstage3 RING2P RING2N RING3P RING3N VBN VBP VDDA VSS ecl_stage
xstage4 RING3P RING3N TAPP TAPN VBN VBP VDDA VSS ecl_stage

.ends vco_core
