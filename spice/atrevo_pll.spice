* The 1.2 V controls reach the 2.5 V cells through lvlshift, whose input is a pair, so each control
* comes in with its complement (CODE0B and so on, after VSS) until a single-ended shifter exists.
.subckt atrevo_pll REF RSTN EN CLR PHERR CODE0 CODE1 CODE2 PRESET STROBE SEN OUTEN BYP LOR
+ THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 VCTRL FB CLKOUT Q8P Q8N VDDA VDDD VSS
+ CODE0B CODE1B CODE2B PRESETB STROBEB SENB

* CONTROL LEVEL SHIFTERS
xls_code0 CODE0 CODE0B code0_hv code0_hvb VDDD VDDA VSS lvlshift
xls_code1 CODE1 CODE1B code1_hv code1_hvb VDDD VDDA VSS lvlshift
xls_code2 CODE2 CODE2B code2_hv code2_hvb VDDD VDDA VSS lvlshift
xls_preset PRESET PRESETB preset_hv preset_hvb VDDD VDDA VSS lvlshift
xls_strobe STROBE STROBEB strobe_hv strobe_hvb VDDD VDDA VSS lvlshift
xls_sen SEN SENB sen_hv sen_hvb VDDD VDDA VSS lvlshift

* SENSOR
xsensor sen_hv strobe_hv iptat iztc THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 VDDA VDDD VSS sensor

* PHASE DETECTOR AND PUMP
xpfd REF FB EN CLR up upb dn dnb PHERR VDDD VSS pfd
xls_up up upb up_hv upb_hv VDDD VDDA VSS lvlshift
xls_dn dn dnb dn_hv dnb_hv VDDD VDDA VSS lvlshift
xcp up_hv upb_hv dn_hv dnb_hv iztc preset_hv vpre VCTRL VDDA VSS cp
xlpf VCTRL VSS lpf

* OSCILLATOR AND DIVIDER
xvco VCTRL code0_hv code1_hv code2_hv iztc tapp tapn vbn clkv VDDA VDDD VSS vco_core
xdiv tapp tapn vbn FB Q8P Q8N VDDA VDDD VSS divider

* OUTPUT GATE
xout clkv REF OUTEN BYP RSTN LOR CLKOUT VDDD VSS outgate
.ends atrevo_pll
