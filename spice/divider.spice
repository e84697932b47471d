* Atrevo feedback divider, ring tap to FB at f_ring/32 and the VCO/8 clock
.subckt divider CKP CKN IZTC FB VCO8 VDDA VDDD VSS

* STAGE BIAS
* The tails take a unit set by IZTC, not the ring's VBN, so the swing does not follow VCTRL.
xbias IZTC IB VDDA VSS div_bias

* HBT FIRST STAGE
xfirst CKP CKN Q2P Q2N IB VDDA VSS div2_hbt

* CML STAGES
xsecond Q2P Q2N Q4P Q4N IB VDDA VSS div2_cml
xthird Q4P Q4N Q8P Q8N IB VDDA VSS div2_cml
xfourth Q8P Q8N Q16P Q16N IB VDDA VSS div2_cml
xfifth Q16P Q16N Q32P Q32N IB VDDA VSS div2_cml

* TO 1.2 V LOGIC
* The LOR watchdog's synchronizer runs on VCO/8, up to 440 MHz at the ring top.
xlevel Q32P Q32N FB VDDA VDDD VSS cml2cmos
xlevel8 Q8P Q8N VCO8 VDDA VDDD VSS cml2cmos

.ends
