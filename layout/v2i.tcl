source [file join [file dirname [file normalize [info script]]] devices.tcl]
set build $env(LAYOUT_BUILD)
read_kit_devices $build/kit_devices.gds

load v2i

# Every MOS is a Magic generator cell with its gate contacts on one side only. Its source and
# drain strips run on Metal2 straight into the channel on the other side, and each gate runs on
# Metal2 into the channel on the gate side. A channel holds one Metal3 track per net in the
# order of its track plan below, and Metal4 columns join the tracks of a net across channels.

# ROW PLAN
# Row entries: well NET starts an n-well segment (pMOS rows), gap D adds space, and a device is
# {NAME w l nf GATES NETS}, with one gate net per finger (or one for all) and nf+1 diffusion nets
# from left to right. Dummies have every terminal on the rail and are dropped by LVS.
proc alternate {first second count} {
    set nets {}
    for {set i 0} {$i < $count} {incr i} {
        lappend nets [expr {$i % 2 ? $second : $first}]
    }
    return $nets
}

# ABBA fingers of a common-source pair: gates and diffusion nets for 4k fingers
proc abba {gate_a gate_b drain_a drain_b source count} {
    set gates {}
    set nets [list $drain_a]
    for {set i 0} {$i < $count} {incr i} {
        set a [expr {($i % 4) in {0 3}}]
        lappend gates [expr {$a ? $gate_a : $gate_b}]
        if {$i % 2 == 0} {
            lappend nets $source
        } else {
            lappend nets [expr {(($i + 1) / 2) % 2 ? $drain_b : $drain_a}]
        }
    }
    return [list $gates $nets]
}

proc pair {name w l count gate_a gate_b drain_a drain_b source} {
    lassign [abba $gate_a $gate_b $drain_a $drain_b $source $count] gates nets
    return [list $name $w $l $count $gates $nets]
}

proc dummy {name w l rail} {
    return [list $name $w $l 1 $rail [list $rail $rail]]
}

# Row 1, nMOS, gates down: code inverters, resistor switches, op-amp bias mirrors
set row(1) [list n down [list \
    {M20 0.5 0.45 1 CODE0 {CODEB0 VSS}} \
    {M22 0.5 0.45 1 CODE1 {CODEB1 VSS}} \
    {M24 0.5 0.45 1 CODE2 {CODEB2 VSS}} gap 1.4 \
    {M15 4 0.45 1 VDDA {RBASE VSS}} \
    {M16 4 0.45 1 CODE0 {RBIT0 VSS}} \
    {M17 4 0.45 1 CODE1 {RBIT1 VSS}} \
    {M18 4 0.45 1 CODE2 {RBIT2 VSS}} \
    {M34 4 0.45 2 CODE0 {RAND02 RMID02 RAND02}} \
    {M35 4 0.45 2 CODE2 {VSS RMID02 VSS}} \
    {M36 4 0.45 2 CODE1 {RAND12 RMID12 RAND12}} \
    {M37 4 0.45 2 CODE2 {VSS RMID12 VSS}} gap 1.4 \
    {MK7 1 0.45 1 ON {ONB VSS}} \
    {MS3 1 1 1 STARTUP {PREF VSS}} \
    {MV2 0.5 2 1 VREF {VREF VSS}} gap 1.4 \
    [dummy DA1 2 2 VSS] [pair M3M50 2 2 4 NBIAS NBIAS NBIAS PMIR VSS] [dummy DA2 2 2 VSS] gap 1.4 \
    [dummy DB1 2 2 VSS] [pair MCSDM4 2 2 4 CSW CSW CSW NTAIL VSS] [dummy DB2 2 2 VSS] \
]]

# Row 3, nMOS, gates up: first half of the reference array, start-up, power-down pull-down
set mb1 [list 10 1 4 NREF [alternate VSS NREF 5]]
set mb2 [list 10 1 4 NREF [alternate RB PREF 5]]
set row(3) [list n up [list \
    [dummy DC1 10 1 VSS] \
    [list MB2A {*}$mb2] [list MB2B {*}$mb2] [list MB1A {*}$mb1] [list MB2C {*}$mb2] [list MB2D {*}$mb2] \
    [dummy DC2 10 1 VSS] gap 2.0 \
    {MS2 5 1 4 NREF {VSS STARTUP VSS STARTUP VSS}} gap 1.4 \
    {MK2 0.5 40 1 VDDA {ON VSS}} \
]]

# Row 4, nMOS, gates down: second half of the reference array, folds, nMOS input pair
set row(4) [list n down [list \
    [dummy DD1 10 1 VSS] \
    [list MB2E {*}$mb2] [list MB2F {*}$mb2] [list MB1B {*}$mb1] [list MB2G {*}$mb2] [list MB2H {*}$mb2] \
    [dummy DD2 10 1 VSS] gap 1.4 \
    [dummy DE1 1 1 VSS] [pair M11M12 1 1 4 FOLDX FOLDX FOLDX GATE VSS] [dummy DE2 1 1 VSS] gap 1.0 \
    [dummy DF1 1 1 VSS] [pair M32M33 1 1 4 FOLDV FOLDV FOLDV NMIRROR VSS] [dummy DF2 1 1 VSS] gap 1.4 \
    [dummy DG1 5 1 VSS] [pair M5M6 5 1 16 X VCTRL NMIRROR GATE NTAIL] [dummy DG2 5 1 VSS] \
]]

# Row 5, pMOS, gates up: pMOS input pair and current switch in the PTAIL well
set row(5) [list p up [list well PTAIL \
    [dummy DH1 5 1 PTAIL] [pair M9M10 5 1 16 X VCTRL FOLDX FOLDV PTAIL] [dummy DH2 5 1 PTAIL] gap 1.4 \
    {MCS 5 1 16 VREF {CSW PTAIL CSW PTAIL CSW PTAIL CSW PTAIL CSW PTAIL CSW PTAIL CSW PTAIL CSW PTAIL CSW}} \
]]

# Row 6, pMOS, gates down: reference mirror and coded bias sources in the RSUP well
set row(6) [list p down [list well RSUP \
    [dummy DI1 0.5 2 RSUP] [pair MB3MB4 0.5 2 4 PREF PREF PREF NREF RSUP] [dummy DI2 0.5 2 RSUP] gap 1.0 \
    {M2 0.55 2 1 PREF {NBIAS RSUP}} \
    {M48 0.645 2 1 PREF {BIAS2 RSUP}} \
    {M46 0.56 4 1 PREF {BIAS1 RSUP}} \
    {M55 0.5 4 1 PREF {BIAS12 RSUP}} \
    {M44 0.5 6 1 PREF {BIAS0 RSUP}} \
    {M52 0.5 13.7 1 PREF {BIAS02 RSUP}} \
    {MV1 0.5 2 1 PREF {VREF RSUP}} gap 1.0 \
    [dummy DJ1 1 2 RSUP] [pair M51M1 1 2 4 PMIR PMIR PMIR PTAIL RSUP] [dummy DJ2 1 2 RSUP] \
]]

# Row 7, pMOS, gates up: bias code switches, code inverters, reference enable and power-down
set row(7) [list p up [list well VDDA \
    {M45 1 0.45 1 CODEB0 {BIAS0 NBIAS}} gap 0.5 \
    {M47 1 0.45 1 CODEB1 {BIAS1 NBIAS}} \
    {M49 1 0.45 1 CODEB2 {BIAS2 NBIAS}} \
    {M53 1 0.45 1 CODEB0 {BIAS02 BMID02}} \
    {M54 1 0.45 1 CODEB2 {BMID02 NBIAS}} \
    {M56 1 0.45 1 CODEB1 {BIAS12 BMID12}} \
    {M57 1 0.45 1 CODEB2 {BMID12 NBIAS}} gap 1.4 \
    {M19 1 0.45 1 CODE0 {CODEB0 VDDA}} \
    {M21 1 0.45 1 CODE1 {CODEB1 VDDA}} \
    {M23 1 0.45 1 CODE2 {CODEB2 VDDA}} gap 3.2 \
    {MEN 8 2 2 IREF {RSUP VDDA RSUP}} \
    {MS1 0.5 8 1 IREF {STARTUP VDDA}} \
    {MK1 2 2 1 IREF {ON VDDA}} \
    {MK3 2 0.45 1 ON {GATE VDDA}} \
    {MK4 1 0.45 1 ON {MILLER VDDA}} \
    {MK6 1 0.45 1 ON {ONB VDDA}} \
    {MK5 8 0.45 2 ONB {X MSW X}} \
]]

# Row 8, pMOS, gates down: op-amp mirror, pass device and tail mirror, compensation current
set row(8) [list p down [list well VDDA \
    [dummy DK1 2 1 VDDA] [pair M7M8 2 1 4 NMIRROR NMIRROR NMIRROR GATE VDDA] [dummy DK2 2 1 VDDA] gap 1.4 \
    [dummy DL1 9.2 1 VDDA] \
    {M14A 9.2 1 8 GATE {VDDA ITAIL VDDA ITAIL VDDA ITAIL VDDA ITAIL VDDA}} \
    {M13 10 1 8 GATE {VDDA X VDDA X VDDA X VDDA X VDDA}} \
    {M14B 9.2 1 8 GATE {VDDA ITAIL VDDA ITAIL VDDA ITAIL VDDA ITAIL VDDA}} \
    [dummy DL2 9.2 1 VDDA] gap 1.4 \
    {M25 3.47 2 1 IREF {ITAIL VDDA}} \
    {M26 1.05 2 1 IREF {COMP0 VDDA}} \
    {M27 1 0.45 1 CODEB0 {COMP0 ITAIL}} \
    {M28 1.76 2 1 IREF {COMP1 VDDA}} \
    {M29 1 0.45 1 CODEB1 {COMP1 ITAIL}} \
    {M30 4.06 2 1 IREF {COMP2 VDDA}} \
    {M31 1 0.45 1 CODEB2 {COMP2 ITAIL}} \
    {M38 0.46 2 1 IREF {COMP02 VDDA}} \
    {M39 1 0.45 1 CODEB0 {COMP02 CMID02}} \
    {M40 1 0.45 1 CODEB2 {CMID02 ITAIL}} \
    {M41 1.56 2 1 IREF {COMP12 VDDA}} \
    {M42 1 0.45 1 CODEB1 {COMP12 CMID12}} \
    {M43 1 0.45 1 CODEB2 {CMID12 ITAIL}} \
]]

# RESISTOR BAND
# Row 2 holds the control resistor matrix as straight segments of 37 to 49 um, each resistor's
# segments spread about the array centre, with a dummy at each end. RB and R7 follow.
# Entry: name, length, net at the top pad, net at the bottom pad.
set resistors {
    {DR1 48.0 VSS VSS}
    {R5A 47.68 X R5N1}
    {R2A 48.9 X R2N1}
    {R6A 49.25 X R6N1}
    {R5B 47.68 R5N2 R5N1}
    {R3A 43.58 X R3N1}
    {R5C 47.68 R5N2 R5N3}
    {R4 37.53 X RBIT2}
    {R2B 48.9 R2N2 R2N1}
    {R5D 47.68 R5N4 R5N3}
    {R1 43.99 X RBASE}
    {R5E 47.68 R5N4 R5N5}
    {R3B 43.57 RBIT1 R3N1}
    {R5F 47.68 R5N6 R5N5}
    {R6B 49.25 RAND12 R6N1}
    {R2C 48.89 R2N2 RBIT0}
    {R5G 47.65 R5N6 RAND02}
    {DR2 48.0 VSS VSS}
    gap
    {RB 24.0 RB VSS}
    gap
    {R7 19.0 MILLER MSW}
}

# GEOMETRY
set ring_width 1.2
set margin 2.2              ;# ring to first device or track
set row_pad 1.0             ;# row edge to diffusion
set tap_height 0.8
set track_gap 0.4
set resistor_pitch 1.8
set well_gap 3.0

proc pitch {l} { return [expr {$l + 0.38}] }
proc device_width {l nf} { return [expr {$nf * [pitch $l] + 0.3}] }

# PASS 1: x positions and the stubs each device needs
# stubs: list of {channel net x y_start kind}; y_start is filled in pass 2
set stubs {}
set devices {}
set wells {}
set row_width {}

proc need {channel net x kind device} {
    global stubs
    lappend stubs [list $channel $net $x $kind $device]
}

foreach r {1 3 4 5 6 7 8} {
    lassign $row($r) type direction entries
    set gate_channel [expr {$direction eq "up" ? $r : $r - 1}]
    set diff_channel [expr {$direction eq "up" ? $r - 1 : $r}]
    set x [expr {$ring_width + $margin}]
    set segment_start $x
    set well_net ""
    set tap_start $x
    if {$type eq "n"} {
        set well_net VSS
        need $gate_channel VSS [expr {$x + 0.4}] tap $r
        set x [expr {$x + 1.2}]
    }
    set i 0
    while {$i < [llength $entries]} {
        set entry [lindex $entries $i]
        incr i
        if {$entry eq "gap"} {
            set x [expr {$x + [lindex $entries $i]}]
            incr i
            continue
        }
        if {$entry eq "well"} {
            if {$well_net ne ""} {
                lappend wells [list $r $well_net $tap_start $x]
                set x [expr {$x + $well_gap + 2 * $row_pad}]
            }
            set well_net [lindex $entries $i]
            incr i
            set tap_start $x
            need $gate_channel $well_net [expr {$x + 0.4}] tap $r
            set x [expr {$x + 1.2}]
            continue
        }
        lassign $entry name w l nf gates nets
        if {[llength $gates] == 1} {
            set gates [lrepeat $nf $gates]
        }
        if {[llength $nets] != $nf + 1 || [llength $gates] != $nf} {
            error "$name: $nf fingers but [llength $gates] gates and [llength $nets] nets"
        }
        set width [device_width $l $nf]
        set xc [expr {$x + $width / 2.0}]
        lappend devices [list $r $name $type $direction $w $l $nf $xc]
        set p [pitch $l]
        for {set j 0} {$j <= $nf} {incr j} {
            need $diff_channel [lindex $nets $j] [expr {$xc + ($j - $nf / 2.0) * $p}] diff $name
        }
        for {set j 0} {$j < $nf} {incr j} {
            need $gate_channel [lindex $gates $j] [expr {$xc + ($j + 0.5 - $nf / 2.0) * $p}] gate $name
        }
        set x [expr {$x + $width + 0.6}]
    }
    lappend wells [list $r $well_net $tap_start $x]
    dict set row_width $r $x
}

# Resistor band: bottom pads into channel 1, top pads into channel 2
set x [expr {$ring_width + $margin + 0.2}]
set placed_resistors {}
foreach entry $resistors {
    if {$entry eq "gap"} {
        set x [expr {$x + 1.2}]
        continue
    }
    lassign $entry name length top bottom
    lappend placed_resistors [list $name $length $x]
    need 2 $top [expr {$x + 0.25}] rtop $name
    need 1 $bottom [expr {$x + 0.25}] rbottom $name
    set x [expr {$x + $resistor_pitch}]
}
dict set row_width 2 $x

# TRACK PLANS
# Per channel from bottom to top: {nets width}. Nets in one entry share a height and must not
# overlap. Nets from the row below sit low and those from the row above high, so that stubs
# from both sides never meet.
set plan(0) {
    {VSS 0.6} {CODE0 0.4} {CODE1 0.4} {CODE2 0.4} {VDDA 0.6} {ON 0.4} {STARTUP 0.4} {VREF 0.4}
    {NBIAS 0.4} {CSW 0.4}
}
set plan(1) {
    {CODEB0 0.4} {CODEB1 0.4} {CODEB2 0.4} {RBIT1 0.4} {{RMID02 RMID12} 0.4} {RAND12 0.4}
    {ONB 0.4} {PREF 0.4} {VREF 0.4} {NBIAS 0.4} {PMIR 0.4} {CSW 0.4} {NTAIL 0.4}
    {VSS 0.6} {RBASE 0.4} {RBIT0 0.4} {RBIT2 0.4} {RAND02 0.4}
    {{R5N1 R5N3 R5N5} 0.4} {R2N1 0.4} {R6N1 0.4} {R3N1 0.4} {MSW 0.4}
}
set plan(2) {
    {X 0.6} {{R5N2 R5N4 R5N6} 0.4} {R2N2 0.4} {RBIT1 0.4} {RAND12 0.4} {MILLER 0.4}
    {VSS 0.6} {RB 0.4}
    {PREF 0.4} {NREF 0.4} {STARTUP 0.4} {ON 0.4}
}
set plan(3) {
    {VDDA 0.6} {VSS 0.6} {NREF 0.4} {FOLDX 0.4} {FOLDV 0.4} {X 0.4} {VCTRL 0.4}
}
set plan(4) {
    {VSS 0.6} {RB 0.4} {PREF 0.4} {NREF 0.4} {GATE 0.4} {NMIRROR 0.4} {NTAIL 0.4}
    {FOLDX 0.4} {FOLDV 0.4} {PTAIL 0.6} {CSW 0.4}
}
set plan(5) {
    {PTAIL 0.6} {X 0.4} {VCTRL 0.4} {VREF 0.4} {RSUP 0.6} {PREF 0.4} {PMIR 0.4}
}
set plan(6) {
    {PREF 0.4} {NREF 0.4} {VREF 0.4} {PMIR 0.4} {PTAIL 0.4}
    {RSUP 0.6} {NBIAS 0.4} {BIAS2 0.4} {BIAS1 0.4} {BIAS12 0.4} {BIAS0 0.4} {BIAS02 0.4}
    {{BMID02 BMID12} 0.4} {CODEB0 0.4} {CODEB1 0.4} {CODEB2 0.4} {VDDA 0.8} {STARTUP 0.4}
    {ON 0.4} {GATE 0.4} {MILLER 0.4} {ONB 0.4} {X 0.4} {MSW 0.4}
}
set plan(7) {
    {CODE0 0.4} {CODE1 0.4} {CODE2 0.4} {ON 0.4} {ONB 0.4}
    {CODEB0 0.4} {CODEB1 0.4} {CODEB2 0.4} {IREF 0.4} {VDDA 0.8}
    {NMIRROR 0.4} {GATE 0.4}
}
set plan(8) {
    {NMIRROR 0.4} {GATE 0.4} {X 0.6} {{COMP0 COMP2 CMID02 CMID12} 0.4} {{COMP1 COMP02 COMP12} 0.4}
    {ITAIL 2.0} {VDDA 2.0}
}

# PASS 2: heights
set y [expr {$ring_width + 1.0}]
proc row_wmax {r} {
    global row
    set wmax 0
    foreach entry [lindex $row($r) 2] {
        if {[llength $entry] == 6} {
            set wmax [expr {max($wmax, [lindex $entry 1])}]
        }
    }
    return $wmax
}
foreach channel {0 1 2 3 4 5 6 7 8} {
    set channel_bottom($channel) $y
    set y [expr {$y + $track_gap}]
    foreach entry $plan($channel) {
        lassign $entry nets width
        set y [expr {$y + $width / 2.0}]
        foreach net $nets {
            if {[info exists track($channel,$net)]} { error "$net twice in channel $channel" }
            set track($channel,$net) [list $y $width]
        }
        set y [expr {$y + $width / 2.0 + $track_gap}]
    }
    set channel_top($channel) $y
    if {$channel == 8} break
    set r [expr {$channel + 1}]
    set row_bottom($r) $y
    if {$r == 2} {
        set lmax 0
        foreach entry $resistors {
            if {$entry ne "gap"} { set lmax [expr {max($lmax, [lindex $entry 1])}] }
        }
        set y [expr {$y + $lmax + 2.0}]
    } else {
        set y [expr {$y + [row_wmax $r] + 2 * $row_pad + 0.365 + 0.6 + $tap_height}]
    }
    set row_top($r) $y
}
set height [expr {$y + 1.0 + $ring_width}]
set width 0
dict for {r w} $row_width { set width [expr {max($width, $w)}] }
set width [expr {$width + $margin + $ring_width + 1.0}]

# Far end of a stub at its track
proc track_end {channel net side} {
    global track
    if {![info exists track($channel,$net)]} { error "no track for $net in channel $channel" }
    lassign $track($channel,$net) y w
    return [expr {$side eq "below" ? $y - $w / 2.0 : $y + $w / 2.0}]
}

# DRAWING
ptap_ring 0 0 $width $height $ring_width

proc stub {x1 y1 y2 width} {
    rect metal2 [expr {$x1 - $width / 2.0}] [expr {min($y1, $y2)}] [expr {$x1 + $width / 2.0}] [expr {max($y1, $y2)}]
}
# Magic draws a via as its 0.26 um contact area and writes the 0.19 um cut inside it
proc via_at {layer x y} {
    rect $layer [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

set extent {}
proc reach {channel net x} {
    global extent
    if {[dict exists $extent $channel,$net]} {
        lassign [dict get $extent $channel,$net] low high
        dict set extent $channel,$net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set extent $channel,$net [list $x $x]
    }
}

# MOS devices
set cells {}
foreach device $devices {
    lassign $device r name type direction w l nf xc
    set key $type,$w,$l,$nf,$direction
    if {![dict exists $cells $key]} {
        set gates_up [expr {$direction eq "up"}]
        dict set cells $key [generated sg13_hv_${type}mos w $w l $l nf $nf \
            topc $gates_up botc [expr {!$gates_up}]]
    }
    if {$direction eq "up"} {
        set yd [expr {$row_bottom($r) + $row_pad + $w / 2.0}]
        place [dict get $cells $key] $name $xc [expr {$yd + 0.095}]
    } else {
        set yd [expr {$row_top($r) - $row_pad - $w / 2.0}]
        place [dict get $cells $key] $name $xc [expr {$yd - 0.095}]
    }
    dict set device_y $name [list $yd $w $direction]
}

# Tap strips and n-wells
foreach well $wells {
    lassign $well r net x1 x2
    lassign $row($r) type direction
    if {$direction eq "up"} {
        set ty1 [expr {$row_top($r) - $row_pad - $tap_height}]
    } else {
        set ty1 [expr {$row_bottom($r) + $row_pad}]
    }
    set ty2 [expr {$ty1 + $tap_height}]
    set prefix [expr {$type eq "n" ? "hvp" : "hvn"}]
    rect ${prefix}sd $x1 $ty1 $x2 $ty2
    rect ${prefix}sc [expr {$x1 + 0.18}] [expr {$ty1 + 0.18}] [expr {$x2 - 0.18}] [expr {$ty2 - 0.18}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$ty1 + 0.05}] [expr {$x2 - 0.05}] [expr {$ty2 - 0.05}]
    if {$type eq "p"} {
        rect nwell [expr {$x1 - 1.0}] [expr {$row_bottom($r) + 0.2}] [expr {$x2 + 1.0}] [expr {$row_top($r) - 0.2}]
    }
    dict set tap_y $r [expr {($ty1 + $ty2) / 2.0}]
}

# Resistors
foreach entry $placed_resistors {
    lassign $entry name length x
    set cell rppd_w0p5_l[string map {. p} [format %g $length]]
    place $cell $name $x [expr {$row_bottom(2) + 1.0}]
    dict set resistor_y $name [list [expr {$row_bottom(2) + 1.0 - 0.28}] [expr {$row_bottom(2) + 1.0 + $length + 0.28}]]
}

# Stubs from every terminal to its track
set drawn {}
foreach item $stubs {
    lassign $item channel net x kind device
    switch $kind {
        diff - gate {
            lassign [dict get $device_y $device] yd w direction
            set toward [expr {($kind eq "gate") == ($direction eq "up") ? "up" : "down"}]
            if {$kind eq "diff"} {
                set y1 $yd
            } else {
                set y1 [expr {$direction eq "up" ? $yd + $w / 2.0 + 0.22 : $yd - $w / 2.0 - 0.22}]
            }
            set sw 0.2
        }
        tap {
            set y1 [dict get $tap_y $device]
            set toward [expr {$channel >= $device ? "up" : "down"}]
            via_at via1 $x $y1
            rect metal1 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y1 + 0.2}]
            set sw 0.3
        }
        rtop - rbottom {
            lassign [dict get $resistor_y $device] ybottom ytop
            set y1 [expr {$kind eq "rtop" ? $ytop : $ybottom}]
            set toward [expr {$kind eq "rtop" ? "up" : "down"}]
            via_at via1 $x $y1
            set sw 0.3
        }
    }
    set y2 [track_end $channel $net [expr {$toward eq "up" ? "above" : "below"}]]
    if {$kind in {tap rtop rbottom}} {
        set y1 [expr {$toward eq "up" ? $y1 - 0.15 : $y1 + 0.15}]
    }
    stub $x $y1 $y2 $sw
    via_at via2 $x [lindex $track($channel,$net) 0]
    reach $channel $net $x
    lappend drawn [list $channel $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] $sw]
}

# STUB CHECK
# Stubs of different nets that would touch
for {set i 0} {$i < [llength $drawn]} {incr i} {
    lassign [lindex $drawn $i] ca na xa ya1 ya2 wa
    foreach b [lrange $drawn [expr {$i + 1}] end] {
        lassign $b cb nb xb yb1 yb2 wb
        if {$ca != $cb || $na eq $nb} continue
        if {abs($xa - $xb) < ($wa + $wb) / 2.0 + 0.21 && $ya1 < $yb2 + 0.21 && $yb1 < $ya2 + 0.21} {
            error "conflict: channel $ca: $na at $xa and $nb at $xb"
        }
    }
}
# CAPACITORS
# C2 and C1 sit beside the resistor matrix. Each bottom plate leaves on a Metal5 tab to a via
# outside the MIM, and both top plates join on TopMetal1 to the GATE column.
set c2_size 25.8
set c1_size 10.0
set c2_x 58.3
set c2_y [expr {$row_bottom(2) + 1.0 + $c2_size / 2.0 + 0.6}]
set c1_x 60.3
set c1_y [expr {$c2_y + $c2_size / 2.0 + 0.6 + 7.0 + $c1_size / 2.0 + 0.6}]
place [generated cap_cmim w $c2_size l $c2_size] C2 $c2_x $c2_y
place [generated cap_cmim w $c1_size l $c1_size] C1 $c1_x $c1_y
set gate_stack_y [expr {$c2_y + $c2_size / 2.0 + 0.6 + 3.5}]
wire metal6 2.6 $c2_x $c2_y $c2_x $c1_y
wire metal6 2.6 52.0 $gate_stack_y $c2_x $gate_stack_y
vias 4 6 52.0 $gate_stack_y 0.6 0.6
set miller_x 43.8
set c2_left [expr {$c2_x - $c2_size / 2.0 - 0.6}]
rect metal5 [expr {$miller_x - 0.5}] [expr {$c2_y - 0.5}] $c2_left [expr {$c2_y + 0.5}]
vias 4 5 $miller_x $c2_y 0.3 0.3
set vdda_cap_x 67.8
set c1_right [expr {$c1_x + $c1_size / 2.0 + 0.6}]
rect metal5 $c1_right [expr {$c1_y - 0.5}] [expr {$vdda_cap_x + 0.5}] [expr {$c1_y + 0.5}]
vias 4 5 $vdda_cap_x $c1_y 0.3 0.3

# COLUMNS
# Metal4 columns: net, x, width, channels, and an optional lower end in the resistor band
set columns [list \
    {CODE0 19.2 0.4 {0 7}} {CODE1 20.9 0.4 {0 7}} {CODE2 22.6 0.4 {0 7}} \
    {CODEB0 4.8 0.4 {1 6 7}} {CODEB1 6.5 0.4 {1 6 7}} {CODEB2 8.2 0.4 {1 6 7}} \
    {VCTRL 10.0 0.4 {3 5}} {VDDA 11.8 1.0 {0 3 6 7 8}} \
    {NREF 24.0 0.4 {2 3 4 6}} {RBIT1 25.5 0.4 {1 2}} {X 27.5 0.6 {2 3 5 6 8}} \
    {RAND12 29.1 0.4 {1 2}} {PREF 30.5 0.4 {1 2 4 5 6}} {STARTUP 32.0 0.4 {0 2 6}} \
    {VREF 34.6 0.4 {0 1 5 6}} {RB 37.0 0.4 {2 4}} {ON 40.3 0.4 {0 2 6 7}} \
    {NBIAS 42.5 0.4 {0 1 6}} [list MILLER $miller_x 0.4 {2 6} $c2_y] {ONB 47.0 0.4 {1 6 7}} \
    {FOLDX 48.4 0.4 {3 4}} {MSW 49.6 0.4 {1 6}} [list GATE 52.0 0.6 {4 6 7 8} $gate_stack_y] \
    {FOLDV 58.0 0.4 {3 4}} {CSW 60.0 0.4 {0 1 4}} {NMIRROR 62.0 0.4 {4 7 8}} \
    {NTAIL 65.0 0.4 {1 4}} [list VDDA $vdda_cap_x 0.6 {3 6 7 8} $c1_y] {PMIR 70.0 0.4 {1 5 6}} \
    {PTAIL 74.4 0.4 {4 5 6}} {RSUP 80.0 0.4 {5 6}} \
    [list VDDA [expr {$width - 3.0}] 1.0 {3 6 7 8}] \
]
set spans {}
foreach column $columns {
    lassign $column net x w channels low
    set ys {}
    foreach channel $channels {
        if {![info exists track($channel,$net)]} { error "column $net: no track in channel $channel" }
        set y [lindex $track($channel,$net) 0]
        lappend ys $y
        via_at via3 $x $y
        reach $channel $net $x
    }
    if {$low ne ""} { lappend ys $low }
    set y1 [expr {min([tcl::mathfunc::min {*}$ys]) - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    rect metal4 [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
    foreach other $spans {
        lassign $other onet ox ow oy1 oy2
        if {abs($ox - $x) < ($w + $ow) / 2.0 + 0.21 && $y1 < $oy2 + 0.21 && $oy1 < $y2 + 0.21 && $onet ne $net} {
            error "conflict: columns $net and $onet"
        }
    }
    lappend spans [list $net $x $w $y1 $y2]
}

# EDGES
# VSS tracks drop to the ring on the west side; the input ports run to the west edge and ITAIL
# and VDDA to the east edge.
foreach channel {0 1 2 3 4} {
    reach $channel VSS 0.6
    vias 1 3 0.6 [lindex $track($channel,VSS) 0] 0.26 0.26
}
foreach {channel net} {0 CODE0 0 CODE1 0 CODE2 3 VCTRL 7 IREF} {
    reach $channel $net 0.3
}
reach 8 ITAIL [expr {$width - 0.3}]
reach 8 VDDA 0.3
reach 8 VDDA [expr {$width - 0.3}]

# TRACKS
foreach key [dict keys $extent] {
    lassign [split $key ,] channel net
    lassign [dict get $extent $key] x1 x2
    lassign $track($channel,$net) y w
    set end [expr {max(0.3, $w / 2.0)}]
    set x1 [expr {max(0.0, $x1 - $end)}]
    set x2 [expr {min($width, $x2 + $end)}]
    rect metal3 $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
    lappend track_boxes [list $channel $net $y $x1 $x2]
}
foreach a $track_boxes {
    lassign $a ca na ya xa1 xa2
    foreach b $track_boxes {
        lassign $b cb nb yb xb1 xb2
        if {$ca == $cb && $na ne $nb && $ya == $yb && $xa1 < $xb2 + 0.21 && $xb1 < $xa2 + 0.21} {
            error "conflict: tracks $na and $nb in channel $ca"
        }
    }
}

# PORTS
proc track_port {name index class channel x1 x2} {
    global track
    lassign $track($channel,$name) y w
    port_label $name $index $class metal3 $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}
track_port VCTRL 1 input 3 0 1.2
track_port CODE0 2 input 0 0 1.2
track_port CODE1 3 input 0 0 1.2
track_port CODE2 4 input 0 0 1.2
track_port IREF 5 input 7 0 1.2
track_port ITAIL 6 output 8 [expr {$width - 1.2}] $width
track_port VDDA 7 inout 8 0 $width
port_label VSS 8 inout metal1 0.05 0.05 $width 1.15

finish v2i
quit -noprompt
