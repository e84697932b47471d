source [file join [file dirname [file normalize [info script]]] devices.tcl]
set build $env(LAYOUT_BUILD)

# LEAF CELLS
# Each leaf is read from its own GDS and kept as it is, so the block is written with the leaves
# exactly as they were checked.
gds readonly true
gds rescale false
foreach cell {ecl_stage ring_bias swing_replica v2i} {
    gds read $build/$cell.gds
}
gds readonly false

file delete -force vco_core.mag
load vco_core

# Leaf sizes (ptap ring outlines)
set size(ecl_stage) {34.0 48.0}
set size(ring_bias) {41.6 46.0}
set size(swing_replica) {51.0 159.0}
set size(v2i) {98.96 230.605}

# Instance with its lower left corner at x y after the orientation is applied
proc put {cell name x y {orientation 0}} {
    global size
    lassign $size($cell) w h
    switch -- $orientation {
        0   { place $cell $name $x $y 0 }
        h   { place $cell $name [expr {$x + $w}] $y h }
        v   { place $cell $name $x [expr {$y + $h}] v }
        180 { place $cell $name [expr {$x + $w}] [expr {$y + $h}] 180 }
        90  { place $cell $name $x [expr {$y + $w}] 90 }
        270 { place $cell $name [expr {$x + $h}] $y 270 }
    }
}

# Metal3 to Metal4 corner of a 0.46 um ring wire
proc corner {x y} {
    vias 3 4 $x $y 0.26 0.26
}

# Ring wire: a Manhattan path that starts on Metal3, alternates with Metal4 at every corner
proc ring_path {points} {
    set layer metal3
    set count [expr {[llength $points] / 2}]
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x1 y1 x2 y2
        wire $layer 0.46 $x1 $y1 $x2 $y2
        if {$i > 0} { corner $x1 $y1 }
        set layer [expr {$layer eq "metal3" ? "metal4" : "metal3"}]
    }
}

# FLOORPLAN
# v2i lies on its side along the bottom left, with its inputs on the bottom edge. swing_replica
# lies on its side to the right of it with ring_bias above, and the ring takes the right end.
set ring 1.5
set stage_w 34.0
set stage_h 48.0
set gap_x 52.0         ;# between the ring columns, sets the length of the straight links
set fold_pitch 4.0     ;# pair pitch of the folds between the rows
set port_pitch 4.0     ;# pair pitch of the fold ports
set gap_pitch 4.0      ;# pair pitch of the column-gap links and their ports
set gap_y 4.0          ;# between the ring rows, for VBN and VBP
set y_bottom 22.0      ;# lower ring row
set y_top [expr {$y_bottom + $stage_h + $gap_y}]
# Ring stage ports sit 15.1 um either side of the stage axis (8.9 and 39.1 from its base), and
# a pair forms 0.5 um either side of it. The top edge is as far above the upper row's pair as
# the bottom edge is below the lower row's link, so every ring port branch has one length.
set low 8.9
set high 39.1
set pair_low 23.5
set pair_high 24.5
set height [expr {$y_top + $pair_low + $y_bottom + $low + 0.4}]

set v2i_x 3.0
set v2i_y 8.0
set replica_x 238.0
set replica_y 8.0
set bias_x 238.0
set bias_y 64.0
set side 12.5          ;# ring column edge to the outer side of a supply strap
set left [expr {$replica_x + 159.0 + $side + 9.5}]
set right [expr {$left + $stage_w + $gap_x}]
set east [expr {$right + $stage_w}]
set width [expr {$east + $side + 2.5}]

ptap_ring 0 0 $width $height $ring

put v2i V2I $v2i_x $v2i_y 270
put swing_replica REPLICA $replica_x $replica_y 90
put ring_bias BIAS $bias_x $bias_y

# STAGES
# Upper row left to right: stage 1, stage 2. Lower row right to left: stage 3 (mirrored), stage 4
# (turned). Stage 4 is turned so that the crossed return from it to stage 1 runs straight, and
# the bend moves to the link from stage 3 to stage 4, where both wires take the same length.
put ecl_stage STAGE1 $left $y_top
put ecl_stage STAGE2 $right $y_top
put ecl_stage STAGE3 $right $y_bottom h
put ecl_stage STAGE4 $left $y_bottom 180

# RING
# Every link leaves on Metal3 and climbs on Metal4, on 0.46 um wires.

# Link in a column gap between an output at x_out and an input at x_in, straight across
proc straight_link {x_out x_in base} {
    global low high pair_low pair_high height gap_pitch
    set step [expr {$x_in > $x_out ? 1.5 : -1.5}]
    set xa [expr {$x_out + $step}]
    set xb [expr {$x_in - $step}]
    set xm [expr {($xa + $xb) / 2.0}]
    set centre [expr {($pair_low + $pair_high) / 2.0}]
    foreach {out pair branch} [list $low [expr {$centre - $gap_pitch / 2.0}] [expr {$xm - $gap_pitch / 2.0}] \
            $high [expr {$centre + $gap_pitch / 2.0}] [expr {$xm + $gap_pitch / 2.0}]] {
        set y1 [expr {$base + $out}]
        set y2 [expr {$base + $pair}]
        ring_path [list [expr {$x_out - $step / 3.0}] $y1 $xa $y1 $xa $y2 $xb $y2 $xb $y1 \
            [expr {$x_in + $step / 3.0}] $y1]
        rect metal4 [expr {$branch - 0.23}] $y2 [expr {$branch + 0.23}] $height
        corner $branch $y2
    }
}

# Link in a column gap that bends: the lower output reaches the upper input and the upper
# output the lower input, on two Metal4 columns that run on down to the block edge
proc bent_link {x_out x_in base} {
    global low high gap_pitch
    set xm [expr {($x_out + $x_in) / 2.0}]
    set sign [expr {$x_in > $x_out ? 1 : -1}]
    set step [expr {$sign * $gap_pitch / 2.0}]
    # lower output to upper input, entering 0.4 um above the centre of each port
    set x_up [expr {$xm - $step}]
    set y1 [expr {$base + $low + 0.4}]
    set y2 [expr {$base + $high + 0.4}]
    wire metal3 0.46 [expr {$x_out - $sign * 0.5}] $y1 $x_up $y1
    rect metal4 [expr {$x_up - 0.23}] 0 [expr {$x_up + 0.23}] $y2
    corner $x_up $y1
    corner $x_up $y2
    wire metal3 0.46 $x_up $y2 [expr {$x_in + $sign * 0.5}] $y2
    # upper output to lower input, 0.4 um below the centres
    set x_down [expr {$xm + $step}]
    set y1 [expr {$base + $high - 0.4}]
    set y2 [expr {$base + $low - 0.4}]
    wire metal3 0.46 [expr {$x_out - $sign * 0.5}] $y1 $x_down $y1
    rect metal4 [expr {$x_down - 0.23}] 0 [expr {$x_down + 0.23}] $y1
    corner $x_down $y1
    corner $x_down $y2
    wire metal3 0.46 $x_down $y2 [expr {$x_in + $sign * 0.5}] $y2
}

# Fold at the end of the rows: the pair forms at the upper row's axis, runs down to the lower
# row's axis, and leaves for the block edge from the upper row's axis at the port pitch. The
# lower net keeps the inner column. The run between the rows is wider than the port pitch,
# because its extra length would otherwise give the fold more coupling than a link in the
# column gap.
proc fold {edge direction} {
    global low high pair_low pair_high y_top y_bottom height fold_pitch port_pitch
    set xc [expr {$edge + $direction * 1.5}]
    set inner [expr {$edge + $direction * 3.0}]
    foreach {out pair run branch} [list $low $pair_low $inner $inner \
            $high $pair_high [expr {$inner + $direction * $fold_pitch}] [expr {$inner + $direction * $port_pitch}]] {
        set top_out [expr {$y_top + $out}]
        set top_pair [expr {$y_top + $pair}]
        set bottom_out [expr {$y_bottom + $out}]
        set bottom_pair [expr {$y_bottom + $pair}]
        ring_path [list [expr {$edge - $direction * 0.5}] $top_out $xc $top_out $xc $top_pair \
            $run $top_pair]
        ring_path [list [expr {$edge - $direction * 0.5}] $bottom_out $xc $bottom_out $xc \
            $bottom_pair $run $bottom_pair]
        rect metal4 [expr {$run - 0.23}] $bottom_pair [expr {$run + 0.23}] $top_pair
        rect metal4 [expr {$branch - 0.23}] $top_pair [expr {$branch + 0.23}] $height
        foreach corner_x [lsort -unique [list $run $branch]] {
            corner $corner_x $top_pair
        }
        corner $run $bottom_pair
    }
}

straight_link [expr {$left + $stage_w}] $right $y_top
fold $east 1
bent_link $right [expr {$left + $stage_w}] $y_bottom
fold $left -1

# SUPPLIES
# VDDA: the stage rails (Metal3, 4.6 um) are bridged across the gaps, the rails at the top join
# one block rail, and a 3 um Metal4 strap on each side of the ring ties the three rail levels.
# VSS: Metal2 straps over the stage rings at each row edge, tied by 3 um Metal2 straps on each
# side of the ring to a Metal2 bar over the guard ring at the bottom edge.
set strap_left [expr {$left - $side}]
set strap_right [expr {$east + $side}]
set rail_top [expr {$height - 3.8}]

rect metal3 $ring [expr {$y_top + 43.4}] [expr {$width - $ring}] $rail_top
rect metal3 $strap_left $y_bottom $strap_right [expr {$y_bottom + 4.6}]
rect metal3 $strap_left [expr {$y_bottom + 43.4}] $strap_right [expr {$y_top + 4.6}]
foreach x [list $strap_left [expr {$strap_right - 3.0}]] {
    rect metal4 $x $y_bottom [expr {$x + 3.0}] $rail_top
    vias 3 4 [expr {$x + 1.5}] [expr {$y_bottom + 2.3}] 2.6 4.2
    vias 3 4 [expr {$x + 1.5}] [expr {$y_bottom + 50.0}] 2.6 12.0
    vias 3 4 [expr {$x + 1.5}] [expr {$y_top + 45.7}] 2.6 4.2
}

rect metal2 $strap_left 0 $strap_right $ring
vias 1 2 [expr {($strap_left + $strap_right) / 2.0}] 0.75 [expr {$strap_right - $strap_left - 0.4}] 0.6
foreach x [list $strap_left [expr {$strap_right - 3.0}]] {
    rect metal2 $x 0 [expr {$x + 3.0}] [expr {$y_top + $stage_h}]
}
foreach {y1 y2} [list $y_bottom [expr {$y_bottom + 1.2}] [expr {$y_bottom + $stage_h - 1.2}] \
                     [expr {$y_top + 1.2}] [expr {$y_top + $stage_h - 1.2}] [expr {$y_top + $stage_h}]] {
    rect metal2 $strap_left $y1 $strap_right $y2
}
foreach x [list $left $right] {
    foreach y [list [expr {$y_bottom + 0.6}] [expr {$y_bottom + $stage_h - 0.6}] \
                   [expr {$y_top + 0.6}] [expr {$y_top + $stage_h - 0.6}]] {
        vias 1 2 [expr {$x + $stage_w / 2.0}] $y [expr {$stage_w - 2.0}] 0.6
    }
}

# v2i, swing_replica and ring_bias: VSS rings to the guard ring and the left VSS strap through a
# Metal1 plate, VDDA up to the block rail on Metal3
rect metal1 0.05 0.05 [expr {$strap_left + 3.0}] [expr {$v2i_y + 0.6}]
vias 1 2 [expr {$strap_left + 1.5}] [expr {$ring + 3.0}] 2.6 5.0
rect metal1 [expr {$bias_x + 1.0}] [expr {$replica_y + 51.0 - 0.6}] [expr {$bias_x + 40.6}] [expr {$bias_y + 0.6}]
set v2i_rail [expr {$v2i_x + 230.605 - 228.005}]
rect metal3 $v2i_rail [expr {$v2i_y + 98.0}] [expr {$v2i_rail + 2.0}] $rail_top
rect metal3 [expr {$replica_x + 155.0}] [expr {$replica_y + 48.5}] [expr {$replica_x + 157.0}] $rail_top
rect metal3 [expr {$bias_x + 1.5}] [expr {$bias_y + 44.0}] [expr {$bias_x + 40.1}] $rail_top

# BIAS
# VBN (upper) and VBP (lower) run on Metal5 through the gap between the rows. Each stage drops
# its Metal4 bias pins into the gap; stage 3, mirrored, reaches up along its own trunks.
set vbn_y [expr {$y_top - 1.5}]
set vbp_y [expr {$y_top - 3.0}]
set vbn_x [expr {$strap_left - 5.0}]
set vbp_x [expr {$strap_left - 3.5}]
set bus_end [expr {$strap_right - 5.0}]
wire metal5 1.0 $vbn_x $vbn_y $bus_end $vbn_y
wire metal5 1.0 $vbp_x $vbp_y $bus_end $vbp_y
foreach x [list $left $right] {
    rect metal4 [expr {$x + 3.1}] [expr {$vbn_y - 0.5}] [expr {$x + 4.1}] [expr {$y_top + 0.5}]
    vias 4 5 [expr {$x + 3.6}] $vbn_y 0.8 0.8
    rect metal4 [expr {$x + 1.7}] [expr {$vbp_y - 0.5}] [expr {$x + 2.7}] [expr {$y_top + 0.5}]
    vias 4 5 [expr {$x + 2.2}] $vbp_y 0.8 0.8
}
foreach {x y_from} [list $left [expr {$y_bottom + $stage_h - 0.5}] $right [expr {$y_bottom + 40.0}]] {
    rect metal4 [expr {$x + 29.9}] $y_from [expr {$x + 30.9}] [expr {$vbn_y + 0.5}]
    vias 4 5 [expr {$x + 30.4}] $vbn_y 0.8 0.8
}
rect metal4 [expr {$right + 29.9}] [expr {$y_bottom + 23.0}] [expr {$right + 30.9}] [expr {$y_bottom + 41.0}]
foreach x [list $left $right] {
    rect metal4 [expr {$x + 31.3}] [expr {$y_bottom + 40.0}] [expr {$x + 32.3}] [expr {$vbp_y + 0.5}]
    vias 4 5 [expr {$x + 31.8}] $vbp_y 0.8 0.8
}

# From swing_replica (VBP, VBN) along the bottom and from ring_bias (VBN) across
set replica_vbp [expr {$replica_x + 42.0}]
set replica_vbn [expr {$replica_x + 96.5}]
set replica_iref [expr {$replica_x + 12.5}]
set track_vbp 4.0
set track_vbn 5.5
foreach {x track} [list $replica_vbp $track_vbp $replica_vbn $track_vbn $replica_iref $track_vbp] {
    wire metal3 0.46 $x [expr {$replica_y + 0.6}] $x $track
    vias 3 5 $x $track 0.26 0.26
}
wire metal5 1.0 $replica_vbp $track_vbp $vbp_x $track_vbp
wire metal5 1.0 $vbp_x $track_vbp $vbp_x $vbp_y
wire metal5 1.0 $replica_vbn $track_vbn $vbn_x $track_vbn
set bias_vbn_y [expr {$bias_y + 22.0}]
wire metal5 1.0 $vbn_x $track_vbn $vbn_x $bias_vbn_y
set bias_vbn_x [expr {$bias_x + 37.5}]
vias 2 5 $bias_vbn_x $bias_vbn_y 0.8 0.8
wire metal5 1.0 $bias_vbn_x $bias_vbn_y $vbn_x $bias_vbn_y
wire metal4 1.0 $bias_vbn_x $bias_vbn_y $bias_vbn_x [expr {$height - 0.5}]

# IZTC from v2i to swing_replica along the bottom
set v2i_iref [expr {$v2i_x + 230.605 - 201.84}]
wire metal3 0.4 $v2i_iref 0.2 $v2i_iref [expr {$v2i_y + 0.4}]
vias 3 5 $v2i_iref $track_vbp 0.8 0.8
wire metal5 1.0 $v2i_iref $track_vbp $replica_iref $track_vbp

# TAIL CURRENT PORTS
set v2i_itail_x [expr {$v2i_x + 230.605 - 224.605}]
set v2i_itail_y [expr {$v2i_y + 98.36}]
vias 3 4 $v2i_itail_x $v2i_itail_y 0.8 0.8
wire metal4 1.0 $v2i_itail_x $v2i_itail_y $v2i_itail_x [expr {$height - 0.5}]
set bias_itail_x [expr {$bias_x + 13.4}]
vias 3 4 $bias_itail_x [expr {$bias_y + 13.0}] 0.8 0.8
wire metal4 1.0 $bias_itail_x [expr {$bias_y + 13.0}] $bias_itail_x [expr {$height - 0.5}]

# INPUT PORTS
foreach {name y1 y2} {CODE0 3.6 4.0 CODE1 4.4 4.8 CODE2 5.2 5.6 VCTRL 118.78 119.18} {
    set x1 [expr {$v2i_x + 230.605 - $y2}]
    rect metal3 $x1 0 [expr {$x1 + 0.4}] [expr {$v2i_y + 0.6}]
}

# PORTS
proc edge_label {name index class layer x width {side bottom}} {
    global height
    set x1 [expr {$x - $width / 2.0}]
    set x2 [expr {$x + $width / 2.0}]
    if {$side eq "bottom"} {
        port_label $name $index $class $layer $x1 0 $x2 1.0
    } else {
        port_label $name $index $class $layer $x1 [expr {$height - 1.0}] $x2 $height
    }
}
edge_label VCTRL 1 input metal3 [expr {$v2i_x + 230.605 - 118.98}] 0.4
edge_label CODE0 2 input metal3 [expr {$v2i_x + 230.605 - 3.8}] 0.4
edge_label CODE1 3 input metal3 [expr {$v2i_x + 230.605 - 4.6}] 0.4
edge_label CODE2 4 input metal3 [expr {$v2i_x + 230.605 - 5.4}] 0.4
edge_label IZTC 5 input metal3 $v2i_iref 0.4
edge_label ITAILV 6 output metal4 $v2i_itail_x 1.0 top
edge_label ITAILR 7 input metal4 $bias_itail_x 1.0 top

set mid [expr {($left + $stage_w + $right) / 2.0}]
edge_label TAPP 8 output metal4 [expr {$left - 3.0 - $port_pitch}] 0.46 top
edge_label TAPN 9 output metal4 [expr {$left - 3.0}] 0.46 top
edge_label RING1P 10 output metal4 [expr {$mid - $gap_pitch / 2.0}] 0.46 top
edge_label RING1N 11 output metal4 [expr {$mid + $gap_pitch / 2.0}] 0.46 top
edge_label RING2P 12 output metal4 [expr {$east + 3.0}] 0.46 top
edge_label RING2N 13 output metal4 [expr {$east + 3.0 + $port_pitch}] 0.46 top
edge_label RING3P 14 output metal4 [expr {$mid + $gap_pitch / 2.0}] 0.46
edge_label RING3N 15 output metal4 [expr {$mid - $gap_pitch / 2.0}] 0.46
edge_label VBN 16 output metal4 $bias_vbn_x 1.0 top

rect metal3 [expr {$strap_left - 8.0}] $rail_top $strap_left $height
edge_label VDDA 17 inout metal3 [expr {$strap_left - 4.0}] 8.0 top
edge_label VSS 18 inout metal2 [expr {($strap_left + $strap_right) / 2.0}] [expr {$strap_right - $strap_left}]

finish vco_core
quit -noprompt
