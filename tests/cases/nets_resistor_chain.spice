* chain of kit resistors inside a cell, one net touched by resistors only

.subckt divider_cell top mid_out vss
xr1 top inner1 vss rppd w=1u l=4u m=1 b=0
xr2 inner1 inner2 vss rppd w=1u l=4u m=1 b=0
xr3 inner2 mid_out vss rppd w=1u l=4u m=1 b=0
xm1 drain inner2 vss vss sg13_lv_nmos w=1u l=1u
+ ng=1 m=1
.ends divider_cell

.subckt chain a b vss
xr4 a link vss rppd w=1u l=2u m=1 b=0
xcell link b vss divider_cell
xcell2 a b vss divider_cell
rplain b c 1k
.ends chain

.subckt top_cell in out vss
xchain in mid vss chain
xr5 mid out vss rsil w=1u l=2u m=1 b=0
.ends top_cell
