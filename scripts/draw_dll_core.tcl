# DEVICE SIZES
# type w l, as in spice/dll_core.spice; the row is redrawn from these alone.
array set size {
    stage_ps     {pfet 3.36 0.7}
    stage_p      {pfet 1    0.15}
    stage_n      {nfet 0.5  0.15}
    stage_ns     {nfet 1.68 0.7}
    tap_p1       {pfet 1.2  0.15}
    tap_n1       {nfet 0.6  0.15}
    tap_p2       {pfet 1.2  0.15}
    tap_n2       {nfet 0.6  0.15}
    det_tail     {nfet 1    0.15}
    det_in       {nfet 0.84 0.15}
    det_cross_n  {nfet 0.84 0.15}
    det_cross_p  {pfet 0.42 0.15}
    det_reset    {pfet 0.42 0.15}
    det_out_p    {pfet 0.42 0.15}
    det_out_n    {nfet 0.64 0.15}
    det_nand_n   {nfet 0.84 0.15}
    rep_n        {nfet 0.42 0.7}
    rep_ns       {nfet 2    0.15}
    rep_p        {pfet 0.84 0.7}
    rep_ps       {pfet 4    0.15}
    rep_ground   {nfet 0.42 0.15}
    inv_p        {pfet 0.42 0.15}
    inv_n        {nfet 0.42 0.15}
    pump_up      {pfet 0.42 1.05}
    pump_up_sw   {pfet 0.42 0.15}
    pump_dn_sw   {nfet 0.42 0.15}
    pump_dn      {nfet 0.42 2.1}
    latch_in     {nfet 0.84 0.15}
    latch_in2    {nfet 1.68 0.15}
    ck16_tail    {nfet 1    0.15}
    ck16_reset   {pfet 1.68 0.15}
    ck16_pin_n   {nfet 3.3  0.15}
    ck16_pin_p   {pfet 3.3  0.15}
}

# PITCHES AND TRACKS (um)
set track_pitch 0.52
set track_width 0.26
set rail_width 0.6
set device_gap 0.45
set well_gap 1.3
set column_gap 0.55
set units 20

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
# A cell left from an earlier run would be loaded and drawn over.
file delete -force $out
file mkdir $out
cd $out

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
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

# Places a device with its bounding box starting at x and its diffusion
# bottom at y, and returns {x_after left right gate}, each terminal as
# {x_center y_low y_high} of its metal pad.
proc place {instance key x y {gate top}} {
    lassign [device_cell $key $gate] name geometry
    load dll_core
    set x0 [expr {$x - [dict get $geometry x1]}]
    set y0 [expr {$y - [dict get $geometry diff]}]
    getcell $name child 0 0 parent [um $x0] [um $y0]
    identify $instance
    set result [list [expr {$x0 + [dict get $geometry x2]}]]
    foreach side {left right gate} {
        lassign [dict get $geometry $side] a b c d
        set grow [expr {$side eq "gate" ? 0.06 : 0.03}]
        set rise [expr {$side eq "gate" ? 0.03 : 0.06}]
        lappend result [list [expr {$x0 + ($a + $c) / 2.0}] [expr {$y0 + $b - $rise}] [expr {$y0 + $d + $rise}] [expr {($c - $a) / 2.0 + $grow}]]
    }
    return $result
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
}

# Width of a pad pair for devices whose two sides share one track: their
# via pads sit closer than the metal spacing, so the gap is filled.
proc bridge {left right y} {
    rect m1 [lindex $left 0] [expr {$y - 0.16}] [lindex $right 0] [expr {$y + 0.16}]
}

# FLOORPLAN
load dll_core
set row_top 0
foreach key [array names size] {
    lassign [device_cell $key] name geometry
    set row_top [expr {max($row_top, [lindex [dict get $geometry gate] 3] + 0.03 - [dict get $geometry diff])}]
}
load dll_core

# Source and drain tracks below the row, gate tracks above it.
set sd(unit_a) -0.55
set sd(unit_b) -1.07
set sd(vdd) -1.75
set sd(vss) -2.55
proc long_track {index} {
    return [expr {-3.3 - 0.52 * $index}]
}
proc gate_track {index} {
    global row_top
    return [expr {$row_top + 0.6 + 0.52 * $index}]
}
set gate(tap) [gate_track 0]
set gate(tb) [gate_track 1]
set gate(vp) [gate_track 2]
set gate(vctrl) [gate_track 3]
set gate(high) [gate_track 4]
set gate(low) [gate_track 5]

# LINE UNITS
# Unit j holds stage j-1 and its tap buffer; units 0 and 19 are the dummy
# stages. Order: n tie, xps, xp | xn, xns, p tie, tap column, xn1, xn2 |
# tb and ck columns | xp1, xp2, so that each tap's gate wire runs from its
# own column to the next unit's input without meeting its neighbour's.
proc unit {j origin} {
    global size device_gap well_gap column_gap sd gate units
    set dummy [expr {$j == 0 || $j == $units - 1}]
    set x $origin
    lassign [tie n $x 0.1] x ntie
    set x [expr {$x + $device_gap}]
    lassign [place xu${j}_ps stage_ps $x 0] x ps_l ps_r ps_g
    set x [expr {$x + $device_gap}]
    lassign [place xu${j}_p stage_p $x 0] x p_l p_r p_g
    set well_left [expr {$origin - 0.35}]
    set well_right [expr {$x + 0.35}]
    set x [expr {$x + $well_gap}]
    lassign [place xu${j}_n stage_n $x 0] x n_l n_r n_g
    set x [expr {$x + $device_gap}]
    lassign [place xu${j}_ns stage_ns $x 0] x ns_l ns_r ns_g
    set x [expr {$x + $device_gap}]
    lassign [tie p $x 0.1] x ptie
    set tap_column [expr {$x + $column_gap}]
    set x [expr {$tap_column + $column_gap}]
    lassign [place xu${j}_n1 tap_n1 $x 0] x n1_l n1_r n1_g
    set x [expr {$x + $device_gap}]
    lassign [place xu${j}_n2 tap_n2 $x 0] x n2_l n2_r n2_g
    set tb_column [expr {$x + $column_gap}]
    set ck_column [expr {$tb_column + $column_gap}]
    set x [expr {$ck_column + $well_gap - 0.2}]
    set p2_left [expr {$x - 0.35}]
    lassign [place xu${j}_p1 tap_p1 $x 0] x p1_l p1_r p1_g
    set x [expr {$x + $device_gap}]
    lassign [place xu${j}_p2 tap_p2 $x 0] x p2_l p2_r p2_g
    set end [expr {$x + $device_gap}]

    # wells
    global row_top
    rect nwell $well_left -0.4 $well_right [expr {$row_top + 0.25}]
    rect nwell $p2_left -0.4 [expr {$x + 0.35}] [expr {$row_top + 0.25}]

    # sources and drains
    foreach pad [list $ntie $ps_l $p1_r $p2_r] { stub $pad $sd(vdd) }
    foreach pad [list $ptie $ns_r $n1_l $n2_l] { stub $pad $sd(vss) }
    foreach pad [list $ps_r $p_l $n_r $ns_l $n1_r $p1_l] { stub $pad $sd(unit_a) }
    foreach pad [list $p_r $n_l $n2_r $p2_l] { stub $pad $sd(unit_b) }
    track $sd(unit_a) [lindex $ps_r 0] [lindex $p_l 0]
    track $sd(unit_a) [lindex $n_r 0] [lindex $ns_l 0]
    track $sd(unit_a) [lindex $n1_r 0] [lindex $p1_l 0]
    track $sd(unit_b) [lindex $p_r 0] $tap_column
    track $sd(unit_b) [lindex $n2_r 0] [lindex $p2_l 0]

    # columns: tap output up to its gate wire, tb up to the top edge, ck
    # down to the bottom edge
    via1 $tap_column $sd(unit_b)
    column $tap_column $sd(unit_b) $gate(tap)
    via1 $tb_column $sd(unit_a)
    via1 $tb_column $gate(tb)
    via1 $ck_column $sd(unit_b)

    # gates
    if {$dummy} {
        foreach pad [list $ps_g $p_g $p1_g $p2_g] { stub $pad $gate(high) }
        foreach pad [list $ns_g $n_g $n1_g $n2_g] { stub $pad $gate(low) }
    } else {
        stub $ps_g $gate(vp)
        stub $ns_g $gate(vctrl)
        foreach pad [list $p_g $n_g $n1_g $p1_g] { stub $pad $gate(tap) }
        foreach pad [list $n2_g $p2_g] { stub $pad $gate(tb) }
        via1 $tap_column $gate(tap)
    }
    track $gate(tb) [lindex $n2_g 0] [lindex $p2_g 0]
    return [dict create end $end tap_column $tap_column tb_column $tb_column ck_column $ck_column \
        input [lindex $n_g 0] input_p [lindex $p_g 0]]
}

set pitch [expr {[dict get [unit 0 0] end]}]
set line(0) [unit 0 0]
for {set j 1} {$j < $units} {incr j} {
    set line($j) [unit $j [expr {$j * $pitch}]]
}
set row_end [expr {$units * $pitch}]
lassign [tie n $row_end 0.1] x pad
stub $pad $sd(vdd)
rect nwell [expr {$row_end - 0.35}] -0.4 [expr {$x + 0.35}] [expr {$row_top + 0.25}]
set left_edge -2.0

# Tap k leaves unit k+1 at its column and reaches the input of unit k+2.
for {set j 1} {$j < $units - 1} {incr j} {
    track $gate(tap) [dict get $line($j) tap_column] [dict get $line([expr {$j + 1}]) input]
}
track $gate(tap) $left_edge [dict get $line(1) input]
pin clk_line m2 [expr {$left_edge + 0.2}] $gate(tap)

# Dummy gates tie to their rails through columns beyond each row end.
set tie_right [expr {$row_end + 0.9}]
foreach {x1 x2 column} [list $left_edge $pitch [expr {$left_edge + 0.4}] \
                            [expr {($units - 1) * $pitch}] $tie_right $tie_right] {
    set low_column [expr {$column + 0.6}]
    track $gate(high) $x1 [expr {max($x2, $column)}]
    track $gate(low) $x1 [expr {max($x2, $low_column)}]
    via1 $column $gate(high)
    via1 $column $sd(vdd)
    column $column $sd(vdd) $gate(high)
    via1 $low_column $gate(low)
    via1 $low_column $sd(vss)
    column $low_column $sd(vss) $gate(low)
}

# DETECTOR, MONITOR, REPLICA AND PUMP
# Devices as {instance size drain gate source}. The detector sits last, next
# to the columns where ck0 and ck16 arrive.
proc detector {prefix clk inp inn q} {
    set n ${prefix}_
    return [list \
        p [list ${n}xpx det_cross_p ${n}x ${n}y vdd  ${n}xpy det_cross_p ${n}y ${n}x vdd \
                ${n}xrx det_reset ${n}x $clk vdd  ${n}xry det_reset ${n}y $clk vdd \
                ${n}xrp det_reset ${n}p $clk vdd  ${n}xrn det_reset ${n}n $clk vdd \
                ${n}xq1 det_out_p $q ${n}x vdd  ${n}xq2 det_out_p $q ${n}qb vdd \
                ${n}xb1 det_out_p ${n}qb ${n}y vdd  ${n}xb2 det_out_p ${n}qb $q vdd \
                ${n}xb5 det_out_p ${n}qb enable vdd] \
        n [list ${n}xb6 det_nand_n ${n}b2 enable vss  ${n}xb4 det_nand_n ${n}b1 $q ${n}b2 \
                ${n}xb3 det_nand_n ${n}qb ${n}y ${n}b1  ${n}xq4 det_out_n ${n}q1 ${n}qb vss \
                ${n}xq3 det_out_n $q ${n}x ${n}q1  ${n}xny det_cross_n ${n}y ${n}x ${n}n \
                ${n}xnx det_cross_n ${n}x ${n}y ${n}p  ${n}xtail det_tail ${n}s $clk vss \
                ${n}xinn det_in ${n}n $inn ${n}s  ${n}xinp det_in ${n}p $inp ${n}s]]
}
set monitor [detector mon ck0 ck12 vref mon]
set phase [detector pd ck14 ck16 ck0 early]
set p_devices [concat \
    {xup pump_up ua vp vdd  xus pump_up_sw vctrl up_b ua} \
    {xrp rep_p vp vp rt  xrt rep_ps rt enable_b vdd  xei inv_p enable_b enable vdd} \
    [dict get $monitor p] \
    {xd16p ck16_reset vdd ck16 vdd  xd16lp ck16_pin_p vdd ck16 vdd} \
    [dict get $phase p]]
set n_devices [concat \
    {xdn pump_dn da vctrl vss  xds pump_dn_sw vctrl dn da} \
    {xrn rep_n vp vctrl rs  xrs rep_ns rs enable vss  xrg rep_ground vp enable_b vss  xen inv_n enable_b enable vss} \
    [dict get $monitor n] \
    {xd16n ck16_tail vss ck16 vss  xd16ln ck16_pin_n vss ck16 vss} \
    [dict get $phase n]]

proc add_terminal {side net pad} {
    global terminals
    dict lappend terminals $net [list $side $pad]
}

set terminals [dict create]
set x [expr {$tie_right + 2.0}]
set block_left $x
lassign [tie n $x 0.1] x pad
add_terminal sd vdd $pad
set count 0
foreach {instance key drain gate_net source} $p_devices {
    set x [expr {$x + $device_gap}]
    if {[incr count] % 6 == 0} {
        lassign [tie n $x 0.1] x pad
        add_terminal sd vdd $pad
        set x [expr {$x + $device_gap}]
    }
    lassign [place $instance $key $x 0] x left right pad
    add_terminal sd $drain $left
    add_terminal sd $source $right
    add_terminal gate $gate_net $pad
    if {$drain eq $source} {
        bridge $left $right [expr {$drain eq "vdd" ? $sd(vdd) : $sd(vss)}]
    }
}
rect nwell [expr {$block_left - 0.35}] -0.4 [expr {$x + 0.35}] [expr {$row_top + 0.25}]
set x [expr {$x + $well_gap}]
lassign [tie p $x 0.1] x pad
add_terminal sd vss $pad
set count 0
foreach {instance key drain gate_net source} $n_devices {
    set x [expr {$x + $device_gap}]
    if {[incr count] % 6 == 0} {
        lassign [tie p $x 0.1] x pad
        add_terminal sd vss $pad
        set x [expr {$x + $device_gap}]
    }
    lassign [place $instance $key $x 0] x left right pad
    add_terminal sd $drain $left
    add_terminal sd $source $right
    add_terminal gate $gate_net $pad
    if {$drain eq $source} {
        bridge $left $right [expr {$drain eq "vdd" ? $sd(vdd) : $sd(vss)}]
    }
}

# Tracks: every block net has its own, and a column joins its source and
# drain track to its gate track past the last device.
set arriving {ck16 2 ck0 1 ck12 3 ck14 4}
set nets [concat {ck16 ck0} [lsort [dict keys $terminals]]]
set nets [lsort -unique -command {apply {{a b} {
    set order {ck16 0 ck0 1}
    set ia [expr {[dict exists $order $a] ? [dict get $order $a] : 2}]
    set ib [expr {[dict exists $order $b] ? [dict get $order $b] : 2}]
    expr {$ia != $ib ? $ia - $ib : [string compare $a $b]}
}}} $nets]
set sd_index 5
set gate_index 6
set x [expr {$x + $column_gap}]
foreach net $nets {
    set sd_pads {}
    set gate_pads {}
    foreach terminal [dict get $terminals $net] {
        lassign $terminal side pad
        lappend ${side}_pads $pad
    }
    if {$net in {vdd vss}} {
        set sd_y $sd($net)
    } elseif {[dict exists $arriving $net]} {
        set sd_y [long_track [dict get $arriving $net]]
    } elseif {[llength $sd_pads]} {
        set sd_y [long_track $sd_index]
        incr sd_index
    } else {
        set sd_y {}
    }
    if {$net in {vp vctrl}} {
        set gate_y $gate($net)
    } elseif {[llength $gate_pads]} {
        set gate_y [gate_track $gate_index]
        incr gate_index
    } else {
        set gate_y {}
    }
    set link {}
    if {$sd_y ne {} && $gate_y ne {}} {
        set x [expr {$x + $column_gap}]
        set link $x
        via1 $link $sd_y
        via1 $link $gate_y
        column $link $sd_y $gate_y
        set links($net) $link
    }
    foreach side {sd gate} {
        set y [set ${side}_y]
        if {$y eq {} || ($side eq "sd" && $net in {vdd vss}) || ($side eq "gate" && $net in {vp vctrl})} {
            foreach pad [set ${side}_pads] { stub $pad $y }
            continue
        }
        set xs $link
        foreach pad [set ${side}_pads] {
            stub $pad $y
            lappend xs [lindex $pad 0]
        }
        set xs [lsort -real $xs]
        track $y [lindex $xs 0] [lindex $xs end]
        set net_track($net,$side) [list $y [lindex $xs end]]
    }
}
set block_right [expr {$x + $column_gap}]

# CLOCK ROUTES
# Every ck column runs to the bottom edge. ck12 and ck14 go straight to the
# block. ck0 and ck16 have the same metal2 length and the same vias up to the
# detector's input gates, and metal1 risers one track pitch apart: ck16
# first runs back along the row, so the point where it turns is solved from
# both routes.
set bottom [expr {[long_track $sd_index] - 0.6}]
for {set j 0} {$j < $units} {incr j} {
    column [dict get $line($j) ck_column] $bottom $sd(unit_b)
}
proc ck_x {k} {
    global line
    return [dict get $line([expr {$k + 1}]) ck_column]
}
foreach {net k} {ck12 12 ck14 14} {
    set y [long_track [dict get $arriving $net]]
    via1 [ck_x $k] $y
    track $y [ck_x $k] $links($net)
}
set input_n [lindex [dict get $terminals ck0] end 1 0]
set input_p [lindex [dict get $terminals ck16] end 1 0]
set turn0 [expr {([ck_x 3] + [ck_x 4]) / 2.0}]
set turn16 [expr {([ck_x 16] + 2 * $links(ck16) - $input_p - 2 * $links(ck0) + [ck_x 0] + $input_n) / 2.0}]
set first [long_track 0]
foreach {k turn net} [list 0 $turn0 ck0 16 $turn16 ck16] {
    set second [long_track [dict get $arriving $net]]
    via1 [ck_x $k] $first
    track $first [ck_x $k] $turn
    via1 $turn $first
    via1 $turn $second
    column $turn $first $second
    track $second $turn $links($net)
}
puts "ck0 m2 [expr {$links(ck0) - [ck_x 0] + $links(ck0) - $input_n}] um, ck16 m2 [expr {[ck_x 16] - $turn16 + $links(ck16) - $turn16 + $links(ck16) - $input_p}] um"
for {set k 0} {$k < $units - 1} {incr k} {
    if {abs($turn16 - [ck_x [expr {$k - 1}]]) < 0.6} {
        error "the ck16 turn at $turn16 um meets the ck column of unit $k"
    }
}

# TOP EDGE
# tb16 and tb17 carry the latch inputs that the samplers put on the other
# taps, as devices hung off their columns under a vss rail that crosses every
# tb column alike.
set load_row [expr {[gate_track $gate_index] + 0.6}]
set tb_loads {16 {xd16a latch_in xd16b latch_in} 17 {xd17a latch_in2}}
set load_top $load_row
foreach {k devices} $tb_loads {
    set column_x [dict get $line([expr {$k + 1}]) tb_column]
    set x [expr {$column_x + 0.6}]
    set gate_pads {}
    foreach {instance key} $devices {
        lassign [place $instance $key $x $load_row bottom] x left right pad
        lappend gate_pads $pad
        set load_top [expr {max($load_top, [lindex $left 2])}]
        lappend load_pads $left $right
        lappend load_pairs $left $right
        set x [expr {$x + $device_gap}]
    }
    lassign [lindex $gate_pads end] gate_x low high
    rect m1 $column_x $low $gate_x $high
    lassign [tie p $x $load_row] x pad
    lappend load_pads $pad
}
set top_rail [expr {$load_top + 0.7}]
foreach pad $load_pads { stub $pad $top_rail }
foreach {left right} $load_pairs { bridge $left $right $top_rail }
set top_edge [expr {$top_rail + 0.8}]
track $top_rail $left_edge $block_right $rail_width
set rail_column [expr {$block_right + 0.3}]
via1 $rail_column $top_rail
via1 $rail_column $sd(vss)
column $rail_column $sd(vss) $top_rail
set right_edge [expr {$rail_column + 1.0}]

for {set j 0} {$j < $units} {incr j} {
    column [dict get $line($j) tb_column] $sd(unit_a) $top_edge
}

# RAILS, BIAS LINES AND PORTS
track $sd(vdd) $left_edge $right_edge $rail_width
track $sd(vss) $left_edge $right_edge $rail_width
track $gate(vp) 0 $links(vp)
track $gate(vctrl) 0 $right_edge
pin vdd m2 [expr {$right_edge - 0.3}] $sd(vdd)
pin vss m2 [expr {$right_edge - 0.3}] $sd(vss)
pin vctrl m2 [expr {$right_edge - 0.3}] $gate(vctrl)
foreach net {enable vref up_b dn early mon} {
    lassign $net_track($net,gate) y end
    track $y $end $right_edge
    pin $net m2 [expr {$right_edge - 0.3}] $y
}
for {set k 0} {$k < 16} {incr k} {
    pin tb$k m1 [dict get $line([expr {$k + 1}]) tb_column] [expr {$top_edge - 0.1}]
}
foreach k {0 8 13 14} {
    pin ck$k m1 [ck_x $k] [expr {$bottom + 0.1}]
}

paint_ties
select top cell
writeall force
puts "dll_core: [format %.1f [expr {$right_edge - $left_edge}]] x [format %.1f [expr {$top_edge - $bottom}]] um, unit pitch [format %.2f $pitch] um"
quit -noprompt
