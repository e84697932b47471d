* slow without the logic supply
.temp 125
.param vdd=2.375
