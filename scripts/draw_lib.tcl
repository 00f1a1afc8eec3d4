# SHAPES
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc grid_up {value} {
    return [expr {ceil($value * 100 - 1e-6) / 100.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc pin {net layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
}
# DEVICE CELLS
# Each size is generated once and its contact positions are read back from
# the saved cell, so stubs line up with the generator's own pads.
proc read_cell {name} {
    set handle [open $name.mag]
    set section {}
    set geometry [dict create x1 1e9 y1 1e9 x2 -1e9 y2 -1e9 diff 1e9 gate {} cuts {} poly {}]
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> section]} {
            continue
        }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            continue
        }
        lassign [list [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]] a b c d
        if {$section eq "checkpaint"} {
            continue
        }
        foreach {key value function} [list x1 $a min y1 $b min x2 $c max y2 $d max] {
            dict set geometry $key [expr "$function\([dict get $geometry $key], $value)"]
        }
        switch $section {
            ndiff - pdiff { dict set geometry diff [expr {min([dict get $geometry diff], $b)}] }
            polycont { dict lappend geometry poly [list $a $b $c $d] }
            viali { dict lappend geometry cuts [list $a $b $c $d] }
        }
    }
    close $handle
    set terminals {}
    foreach cut [dict get $geometry cuts] {
        lassign $cut a b c d
        set gate 0
        foreach poly [dict get $geometry poly] {
            if {$a >= [lindex $poly 0] && $c <= [lindex $poly 2] && $b >= [lindex $poly 1] && $d <= [lindex $poly 3]} {
                set gate 1
            }
        }
        if {$gate} {
            dict set geometry gate $cut
        } elseif {$a < 0} {
            dict set geometry left $cut
        } else {
            dict set geometry right $cut
        }
    }
    return $geometry
}

proc device_cell {key {gate top}} {
    global size cells
    if {[info exists cells($key,$gate)]} {
        return $cells($key,$gate)
    }
    lassign $size($key) type w l
    set top [expr {$gate eq "top"}]
    load scratch
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 generated w $w l $l nf 1 m 1 guard 0 topc $top botc [expr {!$top}]
    set name [instance list celldef generated]
    load $name
    save $name
    load scratch
    select cell generated
    delete
    set cells($key,$gate) [list $name [read_cell $name]]
    return $cells($key,$gate)
}

# Diffusion half width and metal reach from the centre of a device, the
# latter counting a via pad on any of its stubs.
proc device_reach {key {gate top}} {
    global size
    lassign [device_cell $key $gate] name geometry
    lassign [dict get $geometry right] a b c d
    lassign [dict get $geometry gate] ga gb gc gd
    set half [expr {([dict get $geometry x2] - [dict get $geometry x1]) / 2.0}]
    set diff [expr {[lindex $size($key) 0] eq "pfet" ? $half - 0.18 : $half}]
    set pad [expr {($a + $c) / 2.0 + max(($c - $a) / 2.0 + 0.03, 0.16)}]
    return [list $diff [expr {max($pad, ($gc - $ga) / 2.0 + 0.06, 0.16)}] $half]
}

# Where a device centred on x goes, and its terminals. The anchor sets y:
# diff puts the diffusion bottom there, gate_top and gate_bottom the outer
# edge of the gate pad. Returns {name x0 y0 pads}, the pads as {x_right left
# right gate}, each terminal as {x_center y_low y_high half_width} of its
# metal pad.
proc device_frame {key x y {gate top} {anchor diff}} {
    lassign [device_cell $key $gate] name geometry
    set x0 [expr {$x - ([dict get $geometry x1] + [dict get $geometry x2]) / 2.0}]
    lassign [dict get $geometry gate] ga gb gc gd
    switch $anchor {
        diff { set y0 [expr {$y - [dict get $geometry diff]}] }
        gate_top { set y0 [expr {$y - $gd - 0.03}] }
        gate_bottom { set y0 [expr {$y - $gb + 0.03}] }
    }
    set pads [list [expr {$x0 + [dict get $geometry x2]}]]
    foreach side {left right gate} {
        lassign [dict get $geometry $side] a b c d
        set grow [expr {$side eq "gate" ? 0.06 : 0.03}]
        set rise [expr {$side eq "gate" ? 0.03 : 0.06}]
        lappend pads [list [expr {$x0 + ($a + $c) / 2.0}] [expr {$y0 + $b - $rise}] [expr {$y0 + $d + $rise}] [expr {($c - $a) / 2.0 + $grow}]]
    }
    return [list $name $x0 $y0 $pads]
}

# Places a device in the target cell and returns its pads.
proc place {instance key x y {gate top} {anchor diff}} {
    global target
    lassign [device_frame $key $x $y $gate $anchor] name x0 y0 pads
    load $target
    getcell $name child 0 0 parent [um $x0] [um $y0]
    identify $instance
    return $pads
}

# A vertical stub from a pad to a track, with the via on the track.
proc stub {pad track} {
    lassign $pad x low high half
    set y [expr {$track < $low ? $low : $high}]
    rect m1 [expr {$x - $half}] $y [expr {$x + $half}] $track
    via1 $x $track
}

proc track {y x1 x2 {width 0.26}} {
    rect m2 [expr {min($x1, $x2) - 0.16}] [expr {$y - $width / 2}] [expr {max($x1, $x2) + 0.16}] [expr {$y + $width / 2}]
}

proc column {x y1 y2} {
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# A pad joined sideways to a column at the pad's far end from the gate
# (top for pmos, bottom for nmos), on metal1.
proc join_column {pad column_x end} {
    lassign $pad x low high half
    if {$end eq "top"} {
        rect m1 [expr {min($x - $half, $column_x - 0.13)}] [expr {$high - 0.3}] [expr {max($x + $half, $column_x + 0.13)}] $high
        return $high
    }
    rect m1 [expr {min($x - $half, $column_x - 0.13)}] $low [expr {max($x + $half, $column_x + 0.13)}] [expr {$low + 0.3}]
    return $low
}
# BODY TIES
proc tie {kind x y} {
    global ties
    lappend ties $kind $x $y
    set cx [expr {$x + 0.225}]
    set cy [expr {$y + 0.225}]
    return [list [expr {$x + 0.45}] [list $cx [expr {$cy - 0.145}] [expr {$cy + 0.145}] 0.145]]
}

proc paint_ties {} {
    global ties
    foreach {kind x y} $ties {
        lassign [expr {$kind eq "n" ? {nsd nsc} : {psd psc}}] diff cut
        rect $diff $x $y [expr {$x + 0.45}] [expr {$y + 0.45}]
        set cx [expr {$x + 0.225}]
        set cy [expr {$y + 0.225}]
        rect li [expr {$cx - 0.165}] [expr {$cy - 0.165}] [expr {$cx + 0.165}] [expr {$cy + 0.165}]
        rect $cut [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
        rect mcon [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
        rect m1 [expr {$cx - 0.145}] [expr {$cy - 0.145}] [expr {$cx + 0.145}] [expr {$cy + 0.145}]
    }
    set ties {}
}

# Width of a pad pair for devices whose two sides share one track: their
# via pads sit closer than the metal spacing, so the gap is filled.
proc bridge {left right y} {
    rect m1 [lindex $left 0] [expr {$y - 0.16}] [lindex $right 0] [expr {$y + 0.16}]
}
