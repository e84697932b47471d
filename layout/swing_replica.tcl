source [file join [file dirname [file normalize [info script]]] devices.tcl]
set build $env(LAYOUT_BUILD)
read_kit_devices $build/kit_devices.gds

# A .mag left by an earlier run would be loaded and painted over, so it goes first
file delete -force swing_replica.mag
load swing_replica
set pair_n [generated sg13_hv_nmos w 5.0 l 2.0 nf 10 guard 1 conn_gates 0]
set pair_p [generated sg13_hv_pmos w 5.0 l 2.0 nf 10 guard 1 conn_gates 0]
# Source and drain vias cover 70% of the finger, to keep Metal2 clear of the gate bars
set load_p [generated sg13_hv_pmos w 2.0 l 0.45 nf 8 guard 1 conn_gates 1 viasrc 70 viadrn 70]
set sink_n [generated sg13_hv_nmos w 2.0 l 4.0 nf 1 guard 1]
set ref_p [generated sg13_hv_pmos w 1.0 l 2.0 nf 1 guard 1]
set cap_amp [generated cap_cmim w 20.0 l 20.0]
set cap_ref [generated cap_cmim w 16.3 l 16.3]

# OUTLINE
set width 51.0
set height 159.0
ptap_ring 0 0 $width $height 1.2

# RESISTOR ARRAY
# Six columns at 1.5 um pitch, mirrored about x 7.0: dummies, R8 under R9, R12, R1, R10 under R11,
# dummies. The stacked columns join at y 17.3; the dummies are shorted to VSS and dropped by LVS.
set column {3.0 4.5 6.0 7.5 9.0 10.5}
set low 5.0
set high 18.1
foreach {index lower upper} {0 rppd_w0p5_l11p5 rppd_w0p5_l46 1 rppd_w0p5_l11p5 rppd_w0p5_l46 \
                             4 rppd_w0p5_l11p5 rppd_w0p5_l46 5 rppd_w0p5_l11p5 rppd_w0p5_l46} {
    set x [lindex $column $index]
    place $lower RL$index $x $low
    place $upper RH$index $x $high
    rect metal1 [expr {$x + 0.02}] 16.63 [expr {$x + 0.48}] 17.97
}
place rppd_w0p5_l148p8 R12 [lindex $column 2] $low
place rppd_w0p5_l148p8 R1 [lindex $column 3] $low

# DEVICES
place npn13G2_nx1 Q4 17.0 9.0
place npn13G2_nx1 Q5 24.1 9.0
place $sink_n M7 31.0 8.0
place $sink_n M8 38.0 8.0
place $ref_p M6 44.0 8.0
place $pair_n NPAIR 27.0 22.5
place rppd_w1_l13p2 R7 41.5 21.4
place $pair_p PPAIR 27.0 36.0
place $cap_amp C1 30.0 55.0
place $cap_ref C2 30.0 80.0
place npn13G2_nx1 Q2 20.0 100.0
place rppd_w1_l3p6 R3 24.0 96.0
place npn13G2_nx1 Q1 20.0 110.0
place $load_p M1 38.0 112.0
place rppd_w1_l4p35 R6 28.0 108.7
place rppd_w1_l4p35 R5 28.0 114.1
place rppd_w1_l4p35 R4 28.0 119.5

# Metal2 rise from a gate pad to a Metal3 bus
proc rise {x bottom level} {
    rect metal2 [expr {$x - 0.23}] [expr {$bottom - 0.1}] [expr {$x + 0.23}] $level
    vias 2 3 $x $level 0.26 0.26
}

# Dummy finger at an array end: its gate pad joined to the outer strip
proc tie_dummy {strip gate yc} {
    set pad_y1 [expr {$yc + 2.575}]
    set pad_y2 [expr {$yc + 2.865}]
    rect metal2 [expr {min($strip, $gate) - 0.1}] $pad_y1 [expr {max($strip, $gate) + 0.1}] $pad_y2
    rect metal2 [expr {$strip - 0.1}] [expr {$yc + 2.3}] [expr {$strip + 0.1}] $pad_y2
}

# VSS
rect metal1 12.2 0.6 13.0 64.8
foreach x {3.0 10.5} {
    rect metal1 [expr {$x + 0.02}] 0.6 [expr {$x + 0.48}] 4.87
}
rect metal1 0.6 16.63 3.48 17.97
rect metal1 10.52 16.63 13.0 17.97
rect metal1 0.6 64.23 4.98 64.53
rect metal1 9.02 64.23 13.0 64.53
rect metal1 12.2 22.2 14.6 22.8
foreach x {31.0 38.0} {
    rect metal1 [expr {$x - 2.7}] 0.6 [expr {$x - 2.4}] 6.45
    rect metal1 [expr {$x + 2.04}] 7.6 [expr {$x + 2.7}] 8.0
}
rect metal1 41.52 34.73 50.0 35.03
rect metal1 24.02 95.4 50.0 95.87

# LEVEL SHIFT
# Four Metal3 levels under the bipolar row carry the array's lower ends to Q4 and Q5.
foreach {x level} {4.75 1.8 6.25 2.6 7.75 3.4 9.25 4.2} {
    rect metal1 [expr {$x - 0.23}] [expr {$level - 0.23}] [expr {$x + 0.23}] 4.87
    vias 1 3 $x $level 0.26 0.26
}
wire metal3 0.46 4.75 1.8 19.0 1.8
wire metal3 0.46 6.25 2.6 17.0 2.6
wire metal3 0.46 7.75 3.4 46.6 3.4
wire metal3 0.46 9.25 4.2 22.0 4.2
rect metal1 16.77 2.37 17.33 7.98
vias 1 3 17.0 2.6 0.26 0.26
rect metal2 17.9 8.77 19.23 9.23
wire metal2 0.46 19.0 9.0 19.0 1.8
vias 2 3 19.0 1.8 0.26 0.26
rect metal1 23.77 3.17 24.23 7.98
vias 1 3 24.0 3.4 0.26 0.26
rect metal2 21.77 8.77 23.3 9.23
wire metal2 0.46 22.0 9.0 22.0 4.2
vias 2 3 22.0 4.2 0.26 0.26
foreach x {17.0 24.0} {
    rect metal1 [expr {$x - 0.23}] 10.01 [expr {$x + 0.23}] 11.23
    vias 1 4 $x 11.0 0.26 0.26
}
wire metal4 0.46 17.0 11.0 48.5 11.0

# SWING REFERENCE
# NREF
vias 2 3 28.81 8.5 0.26 0.26
vias 2 3 42.81 8.0 0.26 0.26
wire metal3 0.46 28.81 8.5 41.0 8.5
wire metal3 0.46 41.0 8.5 41.0 8.0
wire metal3 0.46 41.0 8.0 42.81 8.0
rect metal2 28.71 8.6 29.3 9.365
rect metal2 30.77 9.1 31.23 10.53
rect metal2 37.77 9.1 38.23 10.53
wire metal2 0.46 31.0 10.3 38.0 10.3
# VREFSW
vias 2 3 35.81 7.4 0.26 0.26
wire metal3 0.46 35.81 7.4 35.81 3.4
vias 2 3 46.6 3.4 0.26 0.26
wire metal2 0.46 46.6 3.4 46.6 80.0
vias 2 6 46.6 80.0 0.6 0.6
wire metal6 2.6 30.0 80.0 46.6 80.0
wire metal2 0.46 46.6 66.0 50.77 66.0
# IREF
rise 44.0 8.865 12.5
wire metal3 0.46 44.0 12.5 50.77 12.5
# M6 source and well to VDDA
rect metal1 45.04 7.6 48.73 8.2
vias 1 4 48.5 7.9 0.26 0.26

# ERROR AMPLIFIER
# Both pairs are one row of ten fingers: dummy, A A B B B B A A, dummy. Strips 2 and 8 are the
# drain of A (M2, M4), strips 4 and 6 the drain of B (M3, M5); the other strips are the source.
set strips {}
set gates {}
for {set k 0} {$k <= 10} {incr k} {
    lappend strips [expr {15.1 + 2.38 * $k}]
}
for {set k 0} {$k < 10} {incr k} {
    lappend gates [expr {16.29 + 2.38 * $k}]
}

# nMOS pair sources, drains and gates
set yc 22.5
foreach k {0 1 3 5 7 9 10} {
    vias 2 3 [lindex $strips $k] 20.9 0.26 0.26
}
foreach k {2 8} {
    vias 2 3 [lindex $strips $k] 22.1 0.26 0.26
}
foreach k {4 6} {
    vias 2 3 [lindex $strips $k] 23.3 0.26 0.26
}
tie_dummy [lindex $strips 0] [lindex $gates 0] $yc
tie_dummy [lindex $strips 10] [lindex $gates 9] $yc
foreach k {1 2 7 8} {
    rise [lindex $gates $k] [expr {$yc + 2.865}] 26.6
}
foreach k {3 4 5 6} {
    rise [lindex $gates $k] [expr {$yc + 2.865}] 27.5
}

# AMPTAIL
wire metal3 0.46 15.1 20.9 42.0 20.9
vias 1 3 42.0 21.0 0.26 0.26

# SENSEREP and SENSEREF from the array joints
vias 1 3 4.75 17.3 0.26 0.26
wire metal3 0.46 4.75 17.3 13.6 17.3
vias 2 3 13.6 17.3 0.26 0.26
wire metal2 0.46 13.6 17.3 13.6 26.6
vias 2 3 13.6 26.6 0.26 0.26
wire metal3 0.46 13.6 26.6 [lindex $gates 8] 26.6
vias 1 2 9.25 17.3 0.26 0.26
wire metal2 0.46 9.25 17.3 12.7 17.3
wire metal2 0.46 12.7 17.3 12.7 27.5
vias 2 3 12.7 27.5 0.26 0.26
wire metal3 0.46 12.7 27.5 [lindex $gates 6] 27.5

# pMOS pair
set yc 36.0
foreach k {0 1 3 5 7 9 10} {
    vias 2 3 [lindex $strips $k] 34.4 0.26 0.26
}
foreach k {2 8} {
    vias 2 3 [lindex $strips $k] 35.6 0.26 0.26
}
foreach k {4 6} {
    vias 2 3 [lindex $strips $k] 36.8 0.26 0.26
}
tie_dummy [lindex $strips 0] [lindex $gates 0] $yc
tie_dummy [lindex $strips 10] [lindex $gates 9] $yc
foreach k {1 2 3 4 5 6 7 8} {
    rise [lindex $gates $k] [expr {$yc + 2.865}] 40.6
}
rect metal1 14.51 35.7 15.25 36.3
rect metal1 38.75 35.7 39.49 36.3
wire metal3 0.46 15.1 34.4 48.5 34.4
vias 3 4 48.5 34.4 0.26 0.26

# MIRROR
wire metal3 0.46 [lindex $strips 2] 22.1 44.0 22.1
wire metal3 0.46 [lindex $strips 2] 35.6 44.0 35.6
wire metal3 0.46 [lindex $gates 1] 40.6 44.0 40.6
foreach y {22.1 35.6 40.6} {
    vias 2 3 44.0 $y 0.26 0.26
}
wire metal2 0.46 44.0 22.1 44.0 40.6

# VBP
wire metal3 0.46 [lindex $strips 4] 23.3 45.2 23.3
wire metal3 0.46 [lindex $strips 4] 36.8 45.2 36.8
foreach y {23.3 36.8 42.0 114.5} {
    vias 2 3 45.2 $y 0.26 0.26
}
wire metal2 0.46 45.2 23.3 45.2 114.5
wire metal3 0.46 45.2 42.0 50.77 42.0
vias 2 6 45.2 55.0 0.6 0.6
wire metal6 2.6 30.0 55.0 45.2 55.0

# REPLICA HALF STAGE
# TAIL
rect metal1 19.77 101.01 20.23 104.73
vias 1 2 20.0 104.5 0.26 0.26
wire metal2 0.46 20.0 104.5 20.0 109.5
# VBN
rect metal1 19.77 96.27 20.23 98.98
vias 1 3 20.0 96.5 0.26 0.26
wire metal3 0.46 20.0 96.5 50.77 96.5
# DEGEN
rect metal2 20.9 99.77 24.73 100.23
vias 1 2 24.5 100.0 0.26 0.26
# VREP
vias 1 2 6.25 154.08 0.26 0.26
wire metal2 0.46 6.25 154.08 14.0 154.08
wire metal2 0.46 14.0 154.08 14.0 107.9
vias 2 3 14.0 107.9 0.26 0.26
wire metal3 0.46 14.0 107.9 33.0 107.9
wire metal3 0.46 33.0 107.9 33.0 112.45
wire metal3 0.46 33.0 112.45 40.49 112.45
rect metal1 19.77 111.01 20.23 113.73
vias 1 2 20.0 113.5 0.26 0.26
wire metal2 0.46 14.0 113.5 20.0 113.5
rect metal1 28.27 107.67 28.73 108.57
vias 1 3 28.5 107.9 0.26 0.26
foreach k {1 3 5 7} {
    vias 2 3 [expr {34.68 + 0.83 * $k}] 112.45 0.26 0.26
}
# VREP1 and VREP2
rect metal1 28.02 113.18 28.98 113.97
rect metal1 28.02 118.58 28.98 119.37
# M1 gate, source and well
rect metal2 34.68 113.075 41.32 113.6
rise 38.0 113.6 114.5
wire metal3 0.46 38.0 114.5 45.2 114.5
foreach k {0 2 4 6 8} {
    vias 2 3 [expr {34.68 + 0.83 * $k}] 111.55 0.26 0.26
}
rect metal1 34.09 111.7 34.83 112.3
wire metal3 0.46 34.68 111.55 48.5 111.55
vias 3 4 48.5 111.55 0.26 0.26
wire metal4 0.46 17.0 108.8 48.5 108.8
rect metal1 16.77 108.63 19.1 109.03
vias 1 4 17.0 108.8 0.26 0.26

# VDDA
wire metal4 1.0 48.5 7.67 48.5 156.0
rect metal3 1.5 155.0 49.5 157.0
vias 3 4 48.5 156.0 0.6 0.6
rect metal1 7.52 153.93 7.98 155.43
vias 1 3 7.75 155.2 0.26 0.26
rect metal1 28.02 123.98 28.98 124.73
vias 1 3 28.5 124.5 0.26 0.26
wire metal3 0.46 28.5 124.5 28.5 155.5
rect metal5 40.0 49.0 48.85 51.0
vias 4 5 48.5 50.0 0.5 1.5
rect metal5 38.0 73.0 48.85 75.0
vias 4 5 48.5 74.0 0.5 1.5

# PORTS
port_label IREF 1 input metal3 49.8 12.27 51.0 12.73
port_label VBN 2 input metal3 49.8 96.27 51.0 96.73
port_label VREFSW 3 output metal2 49.8 65.77 51.0 66.23
port_label VBP 4 output metal3 49.8 41.77 51.0 42.23
port_label VDDA 5 inout metal3 1.5 155.0 49.5 157.0
port_label VSS 6 inout metal1 0.05 0.05 $width 1.15

finish swing_replica
quit -noprompt
