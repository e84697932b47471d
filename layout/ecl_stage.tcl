source [file join [file dirname [file normalize [info script]]] devices.tcl]
set build $env(LAYOUT_BUILD)
read_kit_devices $build/kit_devices.gds

# Start from an empty cell, because load would add to a .mag left by an earlier run
file delete -force ecl_stage.mag
load ecl_stage
set pmos [generated sg13_hv_pmos w 2.0 l 0.45 nf 24 conn_gates 1 guard 1 viasrc 80 viadrn 80]
set cap_side 6.25
set cap [generated cap_cmim w $cap_side l $cap_side]

# The cell is mirrored about the horizontal axis at y = axis: the OUTN half (Q1, R1, M1, C2)
# above it, the OUTP half (Q2, R2, M2, C1) below it. Every shape of the upper half is drawn
# once by a proc that takes the mirror as a flag.
set width 34.0
set height 48.0
set axis [expr {$height / 2.0}]

# Y of a point at offset dy from the axis, in the upper (1) or lower (-1) half
proc at {side dy} {
    global axis
    return [expr {$axis + $side * $dy}]
}

# Box given by offsets from the axis, mirrored into the chosen half
proc mrect {side layer x1 dy1 x2 dy2} {
    set ya [at $side $dy1]
    set yb [at $side $dy2]
    rect $layer $x1 [expr {min($ya, $yb)}] $x2 [expr {max($ya, $yb)}]
}

# OUTLINE
ptap_ring 0 0 $width $height 1.2

# CENTRE: TAIL SOURCE
# Q3 is turned by 90 degrees, so its three emitters lie on the axis and its collector strip
# runs across it, the same distance from Q1 and Q2.
set q3x 10.76
place npn13G2_nx3 Q3 $q3x [expr {$axis + 1.85}] 90
set r3x 16.0
foreach index {1 2 3} dy {2.0 0.0 -2.0} {
    place rppd_w1_l3p6 R3_$index $r3x [expr {$axis + $dy + 0.5}] 90
}

# VBN
rect metal1 3.1 [expr {$axis - 0.5}] 9.74 [expr {$axis + 0.5}]
vias 1 4 3.6 $axis 0.8 0.8
rect metal4 3.1 0 4.1 $axis

# DEGEN
vias 2 3 10.75 $axis 0.6 4.0
foreach dy {2.0 0.0 -2.0} {
    vias 1 3 [expr {$r3x - 0.28}] [expr {$axis + $dy}] 0.26 0.6
}
rect metal3 10.35 [expr {$axis - 2.4}] [expr {$r3x - 0.05}] [expr {$axis + 2.4}]

# VSS at the tail
rect metal1 [expr {$r3x + 3.73}] [expr {$axis - 2.48}] [expr {$width - 1.15}] [expr {$axis + 2.48}]

# TAIL
rect metal2 11.78 [expr {$axis - 8.4}] 12.8 [expr {$axis + 8.4}]
rect via1 11.87 [expr {$axis - 2.6}] 12.13 [expr {$axis + 2.6}]

# HALVES
set qx 12.0
set pmosx 17.24
set r1x 30.8
set capx 24.0
set outy 15.1

proc half {side} {
    global axis width qx pmosx r1x capx outy pmos cap cap_side
    set orient [expr {$side > 0 ? 0 : "v"}]
    set suffix [expr {$side > 0 ? 1 : 2}]
    set capname [expr {$side > 0 ? "C2" : "C1"}]

    # devices
    place npn13G2_nx1 Q$suffix $qx [at $side 9.13] $orient
    place $pmos M$suffix $pmosx [at $side 18.0] $orient
    place rppd_w1_l4p35 R$suffix $r1x [at $side 15.38] $orient
    place $cap $capname $capx [at $side 9.13]

    # collector to the output bus
    mrect $side metal1 11.075 10.14 12.925 11.5
    vias 1 3 $qx [at $side 11.0] 1.4 0.6
    wire metal3 1.6 $qx [at $side 11.0] $qx [at $side $outy]

    # output bus, out through the right edge
    mrect $side metal3 [expr {$pmosx - 10.09}] [expr {$outy - 0.8}] $width [expr {$outy + 0.8}]

    # load resistor
    vias 1 3 [expr {$r1x + 0.5}] [at $side $outy] 0.76 0.26
    vias 1 3 [expr {$r1x + 0.5}] [at $side 20.01] 0.76 0.26

    # pMOS drains down to the output bus, sources up to VDDA
    for {set finger 0} {$finger <= 24} {incr finger} {
        set x [expr {$pmosx - 9.96 + 0.83 * $finger}]
        if {$finger % 2 == 0} {
            mrect $side via2 [expr {$x - 0.13}] 17.4 [expr {$x + 0.13}] 17.9
            mrect $side metal3 [expr {$x - 0.13}] [expr {$outy + 0.8}] [expr {$x + 0.13}] 17.9
        } else {
            mrect $side via2 [expr {$x - 0.13}] 18.1 [expr {$x + 0.13}] 18.6
            mrect $side metal3 [expr {$x - 0.13}] 18.1 [expr {$x + 0.13}] 19.4
        }
    }

    # pMOS well tap to VDDA
    # The generator's own ring is 0.16 um of Metal1, too narrow for Via1, and any widening of it
    # breaks M1.e against the gate strap. A wider tap ring around it in the same n-well carries
    # the VDDA contact instead.
    set ya [at $side 15.0]
    set yb [at $side 21.0]
    ntap_ring [expr {$pmosx - 12.36}] [expr {min($ya, $yb)}] [expr {$pmosx + 12.36}] \
        [expr {max($ya, $yb)}] 1.0
    foreach dx {-10.0 -5.0 0.0 5.0 10.0} {
        vias 1 3 [expr {$pmosx + $dx}] [at $side 20.5] 1.0 0.6
    }

    # VBP from the gate strap nearer the axis
    mrect $side metal2 1.7 16.635 [expr {$pmosx - 9.9}] 16.925
    vias 2 4 2.2 [at $side 16.78] 0.8 0.26

    # delay capacitor: top plate to the output bus, bottom plate to the VSS ring
    wire metal6 2.6 $capx [at $side 9.13] $capx [at $side $outy]
    vias 3 6 $capx [at $side $outy] 1.4 1.4
    mrect $side metal5 [expr {$capx + $cap_side / 2.0 + 0.6}] 8.13 [expr {$width - 0.3}] 10.13
    vias 1 5 [expr {$width - 0.6}] [at $side 9.13] 0.4 1.0

    # VDDA rail along the edge
    mrect $side metal3 0 19.4 $width [expr {$axis}]
}

half 1
half -1

# INPUTS
# Each input enters at the height of the output it pairs with in the next stage, and crosses
# to the base of the opposite half: INP on Metal2 at x 4.6, INN at x 5.5, both over to the bases
# on Metal3.
foreach {port side column} {INP -1 4.6 INN 1 5.5} {
    mrect $side metal3 0 [expr {$outy - 0.8}] $column [expr {$outy + 0.8}]
    vias 2 3 $column [at $side $outy] 0.3 1.4
    wire metal2 0.5 $column [at $side $outy] $column [at [expr {-$side}] 7.99]
    vias 2 3 $column [at [expr {-$side}] 7.99] 0.3 0.3
    wire metal3 0.5 $column [at [expr {-$side}] 7.99] 10.2 [at [expr {-$side}] 7.99]
    vias 1 3 10.2 [at [expr {-$side}] 7.99] 0.3 0.3
    mrect [expr {-$side}] metal1 10.2 7.87 11.1 8.11
}

# VBP
rect metal4 1.7 0 2.7 [at 1 16.78]

# VDDA rails joined at the right
wire metal4 1.0 31.3 2.0 31.3 [expr {$height - 2.0}]
vias 3 4 31.3 2.2 0.8 2.4
vias 3 4 31.3 [expr {$height - 2.2}] 0.8 2.4

# PORTS
set low [at -1 [expr {$outy + 0.8}]]
set high [at -1 [expr {$outy - 0.8}]]
port_label INP 1 input metal3 0 $low 1.0 $high
port_label INN 2 input metal3 0 [at 1 [expr {$outy - 0.8}]] 1.0 [at 1 [expr {$outy + 0.8}]]
port_label OUTP 3 output metal3 [expr {$width - 1.0}] $low $width $high
port_label OUTN 4 output metal3 [expr {$width - 1.0}] [at 1 [expr {$outy - 0.8}]] $width [at 1 [expr {$outy + 0.8}]]
port_label VBN 5 input metal4 3.1 0 4.1 1.0
port_label VBP 6 input metal4 1.7 0 2.7 1.0
port_label VDDA 7 inout metal3 0 [expr {$height - 4.6}] $width $height
port_label VSS 8 inout metal1 0.05 [expr {$axis - 1.0}] 1.15 [expr {$axis + 1.0}]

finish ecl_stage
quit -noprompt
