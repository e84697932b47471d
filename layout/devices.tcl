# Placement and wiring procs for the drawn cells. Every coordinate is in um.

# KIT CELLS
# The npn13G2 and rppd cells come from the kit's KLayout PCells, read as they are, because
# Magic's own npn13G2 fails the kit's deck and its rppd lacks EXTBlock.
proc read_kit_devices {path} {
    gds readonly true
    gds rescale false
    gds read $path
    gds readonly false
}

# Magic generator cell, returned by name
proc generated {device args} {
    return [magic::gencell_makecell sg13g2::$device {*}$args]
}

# Instance with its origin at x y
proc place {cell name x y {orientation 0}} {
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent $x $y
    identify $name
}

# SHAPES
proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# Horizontal or vertical wire of the given width, centred on its path
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Via stack between two metals (1 to 6, where 6 is TopMetal1), centred at x y
proc vias {from to x y {width 1.0} {height 1.0}} {
    set cut(1) via1
    set cut(2) via2
    set cut(3) via3
    set cut(4) via4
    set cut(5) via5
    for {set level $from} {$level < $to} {incr level} {
        set margin [expr {$level == 5 ? 0.5 : 0.1}]
        set w [expr {max($width, $level == 5 ? 1.4 : 0.26)}]
        set h [expr {max($height, $level == 5 ? 1.4 : 0.26)}]
        rect $cut($level) [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
            [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
        foreach metal [list $level [expr {$level + 1}]] {
            set m [expr {$metal == 6 || $level == 5 ? $margin + 0.1 : $margin}]
            rect metal$metal [expr {$x - $w / 2.0 - $m}] [expr {$y - $h / 2.0 - $m}] \
                [expr {$x + $w / 2.0 + $m}] [expr {$y + $h / 2.0 + $m}]
        }
    }
}

# Tap ring of one implant, its contacts and Metal1, inside the outer box
proc tap_ring {implant contact x1 y1 x2 y2 width} {
    foreach {layer margin} [list $implant 0 $contact 0.18 metal1 0.05] {
        set m $margin
        set w [expr {$width - 2 * $m}]
        rect $layer [expr {$x1 + $m}] [expr {$y1 + $m}] [expr {$x2 - $m}] [expr {$y1 + $m + $w}]
        rect $layer [expr {$x1 + $m}] [expr {$y2 - $m - $w}] [expr {$x2 - $m}] [expr {$y2 - $m}]
        rect $layer [expr {$x1 + $m}] [expr {$y1 + $m}] [expr {$x1 + $m + $w}] [expr {$y2 - $m}]
        rect $layer [expr {$x2 - $m - $w}] [expr {$y1 + $m}] [expr {$x2 - $m}] [expr {$y2 - $m}]
    }
}

# Substrate tap ring: outer box, ring width
proc ptap_ring {x1 y1 x2 y2 width} {
    tap_ring psd psc $x1 $y1 $x2 $y2 $width
}

# N-well tap ring inside an n-well that overhangs it by 0.5
proc ntap_ring {x1 y1 x2 y2 width} {
    rect nwell [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    tap_ring nsd nsc $x1 $y1 $x2 $y2 $width
}

# PORTS
proc port_label {name index class layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    port class $class
    port use [expr {$name in {VDDA VDD} ? "power" : ($name in {VSS} ? "ground" : "signal")}]
}

# OUTPUT
# Written in the working directory, because a path in save becomes part of the cell name
proc finish {cell} {
    select top cell
    save $cell
    gds write $cell
}
