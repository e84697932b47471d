* PVT sensor: PTAT bias, detector and comparator bank
.subckt sensor EN STROBE IPTAT IZTC THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 VDDA VDDD VSS

* BIAS AND DETECTOR
xbias EN IPTAT IZTC VDDA VSS ptat_bias
xdetector IPTAT VSENSE VTH1 VTH2 VTH3 VTH4 VTH5 VTH6 VTH7 VDDA VSS detector

* COMPARATOR BANK
* THERMk goes high when VSENSE is above VTHk. The count of ones follows ln of the rppd sheet resistance,
* about 1.6 codes per 10 %, and rises about 1.2 codes from -40 to 125 C, nearly all of it above 27 C.
xcomparator1 VSENSE VTH1 STROBE THERM1 IPTAT VDDA VDDD VSS comparator
xcomparator2 VSENSE VTH2 STROBE THERM2 IPTAT VDDA VDDD VSS comparator
xcomparator3 VSENSE VTH3 STROBE THERM3 IPTAT VDDA VDDD VSS comparator
xcomparator4 VSENSE VTH4 STROBE THERM4 IPTAT VDDA VDDD VSS comparator
xcomparator5 VSENSE VTH5 STROBE THERM5 IPTAT VDDA VDDD VSS comparator
xcomparator6 VSENSE VTH6 STROBE THERM6 IPTAT VDDA VDDD VSS comparator
xcomparator7 VSENSE VTH7 STROBE THERM7 IPTAT VDDA VDDD VSS comparator

.ends sensor
