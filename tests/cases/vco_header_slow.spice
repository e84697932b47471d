* slow
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.temp 125
.param vdd=2.375
.param vdd_lv=1.14
