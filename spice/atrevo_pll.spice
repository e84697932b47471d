.subckt atrevo_pll REF RSTN EN CLR PHERR CODE0 CODE1 CODE2 PRESET STROBE SEN OUTEN BYP LOR
+ THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 VCTRL FB CLKOUT VCO8 VDDA VDDD VSS

* CONTROL LEVEL SHIFTERS
* Each shifter takes its complement from an inverter beside it, so the controls come in single-ended.
xinv_code0 code0b CODE0 VDDD VSS sg13g2_inv_1
xinv_code1 code1b CODE1 VDDD VSS sg13g2_inv_1
xinv_code2 code2b CODE2 VDDD VSS sg13g2_inv_1
xinv_preset presetb PRESET VDDD VSS sg13g2_inv_1
xinv_strobe strobeb STROBE VDDD VSS sg13g2_inv_1
xinv_sen senb SEN VDDD VSS sg13g2_inv_1
xls_code0 CODE0 code0b code0_hv code0_hvb VDDD VDDA VSS lvlshift
xls_code1 CODE1 code1b code1_hv code1_hvb VDDD VDDA VSS lvlshift
xls_code2 CODE2 code2b code2_hv code2_hvb VDDD VDDA VSS lvlshift
xls_preset PRESET presetb preset_hv preset_hvb VDDD VDDA VSS lvlshift
xls_strobe STROBE strobeb strobe_hv strobe_hvb VDDD VDDA VSS lvlshift
xls_sen SEN senb sen_hv sen_hvb VDDD VDDA VSS lvlshift

* SENSOR
xsensor sen_hv strobe_hv iptat iztc THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 VDDA VDDD VSS sensor

* PHASE DETECTOR AND PUMP
xpfd REF FB EN CLR up upb dn dnb PHERR VDDD VSS pfd
xls_up up upb up_hv upb_hv VDDD VDDA VSS lvlshift
xls_dn dn dnb dn_hv dnb_hv VDDD VDDA VSS lvlshift
xcp up_hv upb_hv dn_hv dnb_hv iztc preset_hv vpre VCTRL VDDA VSS cp
xlpf VCTRL VSS lpf

* OSCILLATOR AND DIVIDER
xvco VCTRL code0_hv code1_hv code2_hv iztc itail itail tapp tapn ring1p ring1n ring2p ring2n ring3p ring3n vbn
+ VDDA VSS vco_core
* Every ring tap carries one d2s, so that the four stages see the same load.
xclock ring2p ring2n vbn clkv VDDA VDDD VSS d2s
xdummy1 ring1p ring1n vbn dummy1 VDDA VDDD VSS d2s
xdummy3 ring3p ring3n vbn dummy3 VDDA VDDD VSS d2s
xdummy4 tapp tapn vbn dummy4 VDDA VDDD VSS d2s
xdiv tapp tapn iztc FB VCO8 VDDA VDDD VSS divider

* OUTPUT GATE
xout clkv REF OUTEN BYP RSTN LOR CLKOUT VDDD VSS outgate
.ends atrevo_pll
