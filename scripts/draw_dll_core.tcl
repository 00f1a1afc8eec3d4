# DEVICE SIZES
# type w l, as in spice/dll_core.spice; the row is redrawn from these alone.
array set size {
    stage_ps     {pfet 6.72 0.7}
    stage_p      {pfet 2    0.18}
    stage_n      {nfet 1    0.15}
    stage_ns     {nfet 3.36 0.7}
    tap_p1       {pfet 2.9 0.18}
    tap_n1       {nfet 1.2  0.15}
    tap_p2       {pfet 1.44 0.18}
    tap_n2       {nfet 0.6  0.15}
    det_tail     {nfet 1    0.15}
    det_in       {nfet 0.84 0.15}
    det_cross_n  {nfet 0.84 0.15}
    det_cross_p  {pfet 0.42 0.15}
    det_reset    {pfet 0.42 0.15}
    det_out_p    {pfet 0.84 0.15}
    det_out_n    {nfet 1.28 0.15}
    det_nand_n   {nfet 1.68 0.15}
    rep_n        {nfet 0.84 0.7}
    rep_ns       {nfet 2    0.15}
    rep_p        {pfet 1.68 0.7}
    rep_ps       {pfet 4    0.18}
    rep_ground   {nfet 0.42 0.15}
    inv_p        {pfet 0.42 0.15}
    inv_n        {nfet 0.42 0.15}
    pump_up      {pfet 0.42 1.05}
    pump_up_sw   {pfet 0.42 0.15}
    pump_dn_sw   {nfet 0.42 0.15}
    pump_dn      {nfet 0.42 2.1}
    latch_in2    {nfet 1.68 0.15}
    ck16_tail    {nfet 1    0.15}
    ck16_reset   {pfet 1.68 0.15}
    ck16_pin_n   {nfet 3.3  0.15}
    ck16_pin_p   {pfet 3.3  0.15}
}

# PITCHES AND TRACKS (um)
set track_pitch 0.52
# The block's tracks are twice as far apart: at 0.52 um the long, parallel
# x, y, q and qb tracks of the monitor coupled 10 to 15 fF to each other,
# and its set-reset output could no longer flip within an evaluation at ss.
set block_pitch 1.04
set rail_width 0.6
set device_gap 0.4
set well_gap 1.3
set column_gap 0.6
set diff_space 0.3
set metal_space 0.14
set column_half 0.16
set units 20

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
# A cell left from an earlier run would be loaded and drawn over.
file delete -force $out
file mkdir $out
cd $out

set target dll_core
source [file join $root scripts draw_lib.tcl]

# LINE UNIT PLAN
# A unit holds a tie pair, the starving pair, the switch pair and the two
# tap inverters, pmos above nmos, with the tap, tb and ck columns between
# them. Positions follow from the device sizes, so resized devices keep
# their spacing.
proc pair_reach {pkey nkey} {
    lassign [device_reach $pkey bottom] pdiff pmetal
    lassign [device_reach $nkey top] ndiff nmetal
    return [list [expr {max($pdiff, $ndiff)}] [expr {max($pmetal, $nmetal)}]]
}

proc beside {x a b} {
    global diff_space metal_space
    lassign $a ad am
    lassign $b bd bm
    return [grid_up [expr {$x + max($ad + $bd + $diff_space, $am + $bm + $metal_space)}]]
}

proc across {x a} {
    global metal_space column_half
    return [grid_up [expr {$x + [lindex $a 1] + $metal_space + $column_half}]]
}

load dll_core
set reach(tie) {0.225 0.16}
set reach(starve) [pair_reach stage_ps stage_ns]
set reach(switch) [pair_reach stage_p stage_n]
set reach(first) [pair_reach tap_p1 tap_n1]
set reach(second) [pair_reach tap_p2 tap_n2]
set at(tie) 0.225
set at(starve) [beside $at(tie) $reach(tie) $reach(starve)]
set at(switch) [beside $at(starve) $reach(starve) $reach(switch)]
set at(tap) [across $at(switch) $reach(switch)]
set at(first) [across $at(tap) $reach(first)]
set at(tb) [across $at(first) $reach(first)]
set at(second) [across $at(tb) $reach(second)]
set at(ck) [across $at(second) $reach(second)]
set pitch [grid_up [expr {max([across $at(ck) $reach(tie)] - $at(tie), $at(second) + [lindex $reach(second) 0] + $diff_space)}]]
load dll_core

# Line gate channel: nmos gate pads end at 0 and pmos gate pads start above
# the last track. Dummy gates use the outer two tracks.
set index 0
foreach name {low vctrl tb tap vp high} {
    set gate($name) [expr {0.45 + $track_pitch * $index}]
    incr index
}
set p_gate_edge [expr {$gate(high) + 0.45}]

# LINE UNITS
# Unit j holds stage j-1 and its tap buffer; units 0 and 19 are the dummy
# stages. Pads are kept as {left right gate}; the left pad is the drain.
proc unit_devices {j origin} {
    global at p_gate_edge
    set pads [dict create]
    foreach {name key slot} {ps stage_ps starve p stage_p switch p1 tap_p1 first p2 tap_p2 second} {
        dict set pads $name [lrange [place xu${j}_$name $key [expr {$origin + $at($slot)}] $p_gate_edge bottom gate_bottom] 1 3]
    }
    foreach {name key slot} {ns stage_ns starve n stage_n switch n1 tap_n1 first n2 tap_n2 second} {
        dict set pads $name [lrange [place xu${j}_$name $key [expr {$origin + $at($slot)}] 0 top gate_top] 1 3]
    }
    return $pads
}

for {set j 0} {$j < $units} {incr j} {
    set unit_pads($j) [unit_devices $j [expr {$j * $pitch}]]
}
set p_top -1e9
set n_bottom 1e9
foreach name {ps p p1 p2} {
    foreach pad [lrange [dict get $unit_pads(0) $name] 0 1] {
        set p_top [expr {max($p_top, [lindex $pad 2])}]
    }
}
foreach name {ns n n1 n2} {
    foreach pad [lrange [dict get $unit_pads(0) $name] 0 1] {
        set n_bottom [expr {min($n_bottom, [lindex $pad 1])}]
    }
}
set sd(vdd) [expr {$p_top + 0.6}]
set sd(vss) [expr {$n_bottom - 0.6}]
set ck_end [expr {$sd(vss) - 0.8}]

proc pad {pads name side} {
    return [lindex [dict get $pads $name] [lsearch {left right gate} $side]]
}

# Wiring of one unit; returns where its tap, tb and ck columns stand and
# how far they reach.
proc unit_wiring {j origin pads} {
    global at sd gate units
    set dummy [expr {$j == 0 || $j == $units - 1}]
    foreach slot {tap tb ck} {
        set x($slot) [expr {$origin + $at($slot)}]
    }

    # ties
    lassign [tie n $origin [expr {$sd(vdd) - 1.0}]] - ntie
    lassign [tie p $origin [expr {$sd(vss) + 0.55}]] - ptie
    stub $ntie $sd(vdd)
    stub $ptie $sd(vss)

    # sources on the rails
    foreach name {ps p1 p2} { stub [pad $pads $name left] $sd(vdd) }
    foreach name {ns n1 n2} { stub [pad $pads $name left] $sd(vss) }

    # starved nodes
    lassign [pad $pads ps right] xa - high_a
    lassign [pad $pads p left] xb - high_b half
    set top [expr {min($high_a, $high_b)}]
    rect m1 [expr {$xa - $half}] [expr {$top - 0.3}] [expr {$xb + $half}] $top
    lassign [pad $pads ns right] xa low_a
    lassign [pad $pads n left] xb low_b - half
    set bottom [expr {max($low_a, $low_b)}]
    rect m1 [expr {$xa - $half}] $bottom [expr {$xb + $half}] [expr {$bottom + 0.3}]

    # outputs onto their columns
    set tap_high [join_column [pad $pads p right] $x(tap) top]
    set tap_low [join_column [pad $pads n right] $x(tap) bottom]
    column $x(tap) $tap_low $tap_high
    join_column [pad $pads p1 right] $x(tb) top
    set tb_low [join_column [pad $pads n1 right] $x(tb) bottom]
    set ck_high [join_column [pad $pads p2 right] $x(ck) top]
    join_column [pad $pads n2 right] $x(ck) bottom
    via1 $x(tb) $gate(tb)
    track $gate(tb) $x(tb) [lindex [pad $pads p2 gate] 0]

    # gates
    if {$dummy} {
        foreach name {ps p p1 p2} { stub [pad $pads $name gate] $gate(high) }
        foreach name {ns n n1 n2} { stub [pad $pads $name gate] $gate(low) }
    } else {
        stub [pad $pads ps gate] $gate(vp)
        stub [pad $pads ns gate] $gate(vctrl)
        foreach name {p n p1 n1} { stub [pad $pads $name gate] $gate(tap) }
        foreach name {p2 n2} { stub [pad $pads $name gate] $gate(tb) }
        via1 $x(tap) $gate(tap)
    }
    return [dict create tap_column $x(tap) tb_column $x(tb) tb_low $tb_low ck_column $x(ck) ck_high $ck_high \
        input [lindex [pad $pads n gate] 0] last [lindex [pad $pads p2 gate] 0]]
}

for {set j 0} {$j < $units} {incr j} {
    set line($j) [unit_wiring $j [expr {$j * $pitch}] $unit_pads($j)]
}

# Row ends: the tie pair that closes the last unit, then the columns that
# tie the dummy gates and bring the bias lines and rails down to the block.
set row_end [expr {$units * $pitch}]
lassign [tie n $row_end [expr {$sd(vdd) - 1.0}]] - pad
stub $pad $sd(vdd)
lassign [tie p $row_end [expr {$sd(vss) + 0.55}]] - pad
stub $pad $sd(vss)
set index 0
foreach name {high low vp vctrl vdd vss} {
    set right_column($name) [expr {$row_end + 1.0 + $column_gap * $index}]
    incr index
}
set left_column(high) -0.7
set left_column(low) -1.3
set left_edge -1.8
rect nwell -0.4 [expr {$p_gate_edge - 0.1}] [expr {$row_end + 0.85}] [expr {$sd(vdd) + 0.5}]

# Tap k leaves unit k+1 at its column and reaches the input of unit k+2.
for {set j 1} {$j < $units - 1} {incr j} {
    track $gate(tap) [dict get $line($j) tap_column] [dict get $line([expr {$j + 1}]) input]
}
track $gate(tap) $left_edge [dict get $line(1) input]
pin clk_line m2 [expr {$left_edge + 0.2}] $gate(tap)

# dummy gates
set right_start [expr {($units - 1) * $pitch}]
foreach {name x1 x2} [list high $left_column(high) [dict get $line(0) last] low $left_column(low) [dict get $line(0) last] \
                          high $right_start $right_column(high) low $right_start $right_column(low)] {
    track $gate($name) $x1 $x2
}
foreach x [list $left_column(high) $right_column(high)] {
    via1 $x $gate(high)
    via1 $x $sd(vdd)
    column $x $gate(high) $sd(vdd)
}
foreach x [list $left_column(low) $right_column(low)] {
    via1 $x $gate(low)
    via1 $x $sd(vss)
    column $x $sd(vss) $gate(low)
}

# DETECTOR, MONITOR, REPLICA AND PUMP
# Devices as {instance size drain gate source}, in one row below the line.
proc detector {prefix clk inp inn q} {
    set n ${prefix}_
    return [dict create \
        p_core [list ${n}xpx det_cross_p ${n}x ${n}y vdd  ${n}xpy det_cross_p ${n}y ${n}x vdd \
                     ${n}xq1 det_out_p $q ${n}x vdd  ${n}xq2 det_out_p $q ${n}qb vdd \
                     ${n}xb1 det_out_p ${n}qb ${n}y vdd  ${n}xb2 det_out_p ${n}qb $q vdd \
                     ${n}xb5 det_out_p ${n}qb enable vdd] \
        p_clock [list ${n}xrx det_reset ${n}x $clk vdd  ${n}xry det_reset ${n}y $clk vdd \
                      ${n}xrp det_reset ${n}p $clk vdd  ${n}xrn det_reset ${n}n $clk vdd] \
        n_core [list ${n}xb6 det_nand_n ${n}b2 enable vss  ${n}xb4 det_nand_n ${n}b1 $q ${n}b2 \
                     ${n}xb3 det_nand_n ${n}qb ${n}y ${n}b1  ${n}xq4 det_out_n ${n}q1 ${n}qb vss \
                     ${n}xq3 det_out_n $q ${n}x ${n}q1  ${n}xny det_cross_n ${n}y ${n}x ${n}n \
                     ${n}xnx det_cross_n ${n}x ${n}y ${n}p] \
        n_clock [list ${n}xtail det_tail ${n}s $clk vss] \
        n_inp [list ${n}xinp det_in ${n}p $inp ${n}s] \
        n_inn [list ${n}xinn det_in ${n}n $inn ${n}s]]
}

proc items {devices} {
    set result {}
    foreach {instance key drain gate_net source} $devices {
        lappend result [list device $instance $key $drain $gate_net $source]
    }
    return $result
}

# The detector's input pair sits on the axis below ck8, so ck0 and ck16
# reach it over mirrored routes. The other devices on ck0 (the monitor's
# clock) and on ck16 (its stand-ins for that clock and the logic pins) sit
# just outside the pair, on their own sides.
set monitor [detector mon ck0 ck12 ck11 mon]
set phase [detector pd ck14 ck16 ck0 early]
set block_row [concat \
    {{tie p}} [items {xdn pump_dn da vctrl vss  xds pump_dn_sw vctrl dn da  xrn rep_n vp vctrl rs \
                      xrs rep_ns rs enable vss  xrg rep_ground vp enable_b vss  xen inv_n enable_b enable vss}] \
    {{tie p}} \
    {well} \
    {{tie n}} [items {xup pump_up ua vp vdd  xus pump_up_sw vctrl up_b ua  xrp rep_p vp vp rt \
                      xrt rep_ps rt enable_b vdd  xei inv_p enable_b enable vdd}] \
    {{tie n}} [items [dict get $monitor p_clock]] \
    {{tie n}} [items [dict get $monitor p_core]] \
    {well} \
    {{tie p}} [items [dict get $monitor n_core]] \
    {{tie p}} [items [concat [dict get $monitor n_inp] [dict get $monitor n_inn] [dict get $monitor n_clock] \
                             [dict get $phase n_inn] [dict get $phase n_inp] \
                             {xd16n ck16_tail vss ck16 vss  xd16ln ck16_pin_n vss ck16 vss}]] \
    {{tie p}} [items [concat [dict get $phase n_clock] [dict get $phase n_core]]] \
    {{tie p}} \
    {well} \
    {{tie n}} [items [dict get $phase p_core]] \
    {{tie n}} [items {xd16p ck16_reset vdd ck16 vdd  xd16lp ck16_pin_p vdd ck16 vdd}] [items [dict get $phase p_clock]] \
    {{tie n}}]

proc pad_offsets {key} {
    lassign [device_cell $key] name geometry
    lassign [dict get $geometry left] a b c d
    lassign [dict get $geometry right] e f g h
    return [list [expr {($a + $c) / 2.0}] [expr {($e + $g) / 2.0}]]
}

# x plan
# Gaps between bounding boxes: a pmos box already holds its well margin.
array set gap {pfet 0.15 nfet 0.3 n 0.15 p 0.3}
set x 0
set last_gap 0
set plan {}
set wells {}
set well_start {}
foreach item [concat $block_row {well}] {
    switch [lindex $item 0] {
        well {
            if {$well_start ne {}} {
                lappend wells [list $well_start [expr {$x - $last_gap}]]
                set well_start {}
            }
            set x [expr {$x + $well_gap - $last_gap}]
        }
        tie {
            if {[lindex $item 1] eq "n" && $well_start eq {}} {
                set well_start $x
            }
            lappend plan [list tie [lindex $item 1] $x]
            set last_gap $gap([lindex $item 1])
            set x [expr {$x + 0.45 + $last_gap}]
        }
        device {
            lassign $item - instance key
            lassign [device_reach $key] - - half
            set centre($instance) [expr {$x + $half}]
            lappend plan [concat $item $centre($instance)]
            set last_gap $gap([lindex $size($key) 0])
            set x [expr {$x + 2 * $half + $last_gap}]
        }
    }
}
set x [expr {$x - $well_gap}]
load dll_core
proc ck_x {k} {
    global line
    return [dict get $line([expr {$k + 1}]) ck_column]
}
set axis [expr {([ck_x 0] + [ck_x 16]) / 2.0}]
set shift [expr {round(($axis - ($centre(pd_xinn) + $centre(pd_xinp)) / 2.0) * 200) / 200.0}]
set block_left [expr {$shift - 0.2}]
set block_right [expr {$x + $shift}]

# terminals by x
set terminals [dict create]
proc add_terminal {side net x} {
    global terminals
    dict lappend terminals $net [list $side $x]
}
foreach entry $plan {
    if {[lindex $entry 0] eq "tie"} {
        add_terminal sd [expr {[lindex $entry 1] eq "n" ? "vdd" : "vss"}] [expr {[lindex $entry 2] + $shift + 0.225}]
        continue
    }
    lassign $entry - instance key drain gate_net source x
    set x [expr {$x + $shift}]
    lassign [pad_offsets $key] left right
    add_terminal sd $drain [expr {$x + $left}]
    add_terminal sd $source [expr {$x + $right}]
    add_terminal gate $gate_net $x
}
foreach k {0 11 12 14 16} {
    add_terminal gate ck$k [ck_x $k]
}
foreach net {vp vctrl} {
    add_terminal sd $net $right_column($net)
}

# Link columns join a net's source and drain track to its gate track past
# the last device.
set link_x $block_right
foreach net [lsort [dict keys $terminals]] {
    set sides [lsort -unique [lmap terminal [dict get $terminals $net] {lindex $terminal 0}]]
    if {[llength $sides] == 2 && $net ni {vdd vss}} {
        set link_x [expr {$link_x + $column_gap}]
        set link($net) $link_x
        add_terminal sd $net $link_x
        add_terminal gate $net $link_x
    }
}
puts "block from [format %.2f $block_left] to [format %.2f $link_x] um, ck0 at [format %.2f [ck_x 0]], ck16 at [format %.2f [ck_x 16]]"
if {[ck_x 0] > $block_left - 0.6 || [ck_x 16] < $link_x + 0.6} {
    error "the block ($block_left to $link_x um) reaches the ck0 or ck16 column"
}

# Tracks: nets whose spans leave room share a track. ck12, ck11 and ck14
# come first, below the line; ck0 and ck16 share the last, next to the gates,
# with one empty track above them.
proc span {net side} {
    global terminals
    set xs {}
    foreach terminal [dict get $terminals $net] {
        if {[lindex $terminal 0] eq $side} {
            lappend xs [lindex $terminal 1]
        }
    }
    set xs [lsort -real $xs]
    return [list $net [lindex $xs 0] [lindex $xs end]]
}

proc pack {spans first} {
    set ends {}
    set rows [dict create]
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net x1 x2
        set row 0
        while {$row < [llength $ends] && [lindex $ends $row] > $x1 - 0.5} {
            incr row
        }
        if {$row == [llength $ends]} {
            lappend ends $x2
        } else {
            lset ends $row $x2
        }
        dict set rows $net [expr {$first + $row}]
    }
    return [list $rows [expr {$first + [llength $ends]}]]
}

set gate_spans {}
set sd_spans {}
foreach net [dict keys $terminals] {
    foreach side {gate sd} {
        if {[lsearch -index 0 [dict get $terminals $net] $side] < 0} {
            continue
        }
        if {$side eq "gate" && $net ni {ck0 ck16 ck12 ck11 ck14}} {
            lappend gate_spans [span $net gate]
        } elseif {$side eq "sd" && $net ni {vdd vss}} {
            lappend sd_spans [span $net sd]
        }
    }
}
lassign [pack $gate_spans 3] gate_row gate_count
dict set gate_row ck12 0
dict set gate_row ck11 1
dict set gate_row ck14 2
dict set gate_row ck0 [expr {$gate_count + 1}]
dict set gate_row ck16 [expr {$gate_count + 1}]
lassign [pack $sd_spans 2] sd_row sd_count
dict set sd_row vdd 0
dict set sd_row vss 1
proc gate_y {net} {
    global gate_row ck_end block_pitch
    return [expr {$ck_end - 0.7 - $block_pitch * [dict get $gate_row $net]}]
}
set block_gate_edge [expr {[gate_y ck0] - 0.5}]

# devices
set block_pads [dict create]
set low 1e9
foreach entry $plan {
    if {[lindex $entry 0] eq "tie"} {
        continue
    }
    lassign $entry - instance key drain gate_net source x
    lassign [place $instance $key [expr {$x + $shift}] $block_gate_edge top gate_top] - left right pad
    dict set block_pads $instance [list $drain $left $source $right $gate_net $pad]
    set low [expr {min($low, [lindex $left 1], [lindex $right 1])}]
}
set block_sd(vdd) [expr {$low - 0.6}]
set block_sd(vss) [expr {$block_sd(vdd) - 0.8}]
proc sd_y {net} {
    global sd_row block_sd block_pitch
    if {$net in {vdd vss}} {
        return $block_sd($net)
    }
    return [expr {$block_sd(vss) - 0.7 - $block_pitch * ([dict get $sd_row $net] - 2)}]
}
set bottom_edge [expr {$block_sd(vss) - 0.7 - $block_pitch * ($sd_count - 2) - 0.3}]

# wells and ties
foreach well $wells {
    lassign $well x1 x2
    rect nwell [expr {$x1 + $shift - 0.2}] [expr {$low - 0.2}] [expr {$x2 + $shift + 0.2}] [expr {$block_gate_edge + 0.2}]
}
foreach entry $plan {
    if {[lindex $entry 0] eq "tie"} {
        lassign $entry - kind x
        lassign [tie $kind [expr {$x + $shift}] $low] - pad
        stub $pad $block_sd([expr {$kind eq "n" ? "vdd" : "vss"}])
    }
}

# stubs
dict for {instance entry} $block_pads {
    lassign $entry drain left source right gate_net pad
    stub $left [sd_y $drain]
    stub $right [sd_y $source]
    stub $pad [gate_y $gate_net]
    if {$drain eq $source} {
        bridge $left $right [sd_y $drain]
    }
}

# tracks and links
foreach net [dict keys $terminals] {
    foreach side {gate sd} {
        if {[lsearch -index 0 [dict get $terminals $net] $side] < 0 || ($side eq "sd" && $net in {vdd vss})} {
            continue
        }
        lassign [span $net $side] - x1 x2
        track [${side}_y $net] $x1 $x2
    }
    if {[info exists link($net)]} {
        via1 $link($net) [sd_y $net]
        via1 $link($net) [gate_y $net]
        column $link($net) [sd_y $net] [gate_y $net]
    }
}

# CLOCK COLUMNS
# Every ck column runs down to the same depth below the line; ck0 and ck16
# go on beside the block to their shared track, ck12, ck11 and ck14 to
# theirs.
for {set j 0} {$j < $units} {incr j} {
    column [dict get $line($j) ck_column] $ck_end [dict get $line($j) ck_high]
}
foreach k {0 16 12 11 14} {
    set y [gate_y ck$k]
    column [ck_x $k] $y $ck_end
    via1 [ck_x $k] $y
}
set ck0_length [expr {[lindex [span ck0 gate] 2] - [ck_x 0]}]
set ck16_length [expr {[ck_x 16] - [lindex [span ck16 gate] 1]}]
puts "ck0 and ck16 routes: [format %.2f $ck0_length] and [format %.2f $ck16_length] um of metal2, [format %.2f [expr {$ck_end - [gate_y ck0]}]] um of metal1 below the line"
if {abs($ck0_length - $ck16_length) > 0.02} {
    error "the ck0 and ck16 routes differ"
}

# BIAS LINES AND RAILS
foreach net {vp vctrl} {
    track $gate($net) 0 $right_column($net)
    via1 $right_column($net) $gate($net)
    via1 $right_column($net) [sd_y $net]
    column $right_column($net) [sd_y $net] $gate($net)
}
track $sd(vdd) $left_edge $right_column(vdd) $rail_width
track $sd(vss) $left_edge $right_column(vss) $rail_width
track $block_sd(vdd) $block_left $right_column(vdd) $rail_width
track $block_sd(vss) $block_left $right_column(vss) $rail_width
via1 $right_column(vdd) $sd(vdd)
via1 $right_column(vdd) $block_sd(vdd)
column $right_column(vdd) $block_sd(vdd) $sd(vdd)

# TOP EDGE
# tb17 ends in the core, so it carries the four latch inputs that the
# samplers put on the other taps, as devices hung off its column under a vss
# rail that crosses every tb column alike.
set load_row [expr {$sd(vdd) + 1.2}]
set tb_loads {17 {xd17a latch_in2 xd17b latch_in2}}
set load_top $load_row
set load_pads {}
set load_pairs {}
foreach {k devices} $tb_loads {
    set column_x [dict get $line([expr {$k + 1}]) tb_column]
    set x [expr {$column_x + 0.6}]
    set gate_pads {}
    foreach {instance key} $devices {
        lassign [device_reach $key bottom] - - half
        lassign [place $instance $key [expr {$x + $half}] $load_row bottom] x left right pad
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
track $top_rail $left_edge $right_column(vss) $rail_width
foreach y [list $block_sd(vss) $sd(vss) $top_rail] {
    via1 $right_column(vss) $y
}
column $right_column(vss) $block_sd(vss) $top_rail
for {set j 0} {$j < $units} {incr j} {
    column [dict get $line($j) tb_column] [dict get $line($j) tb_low] $top_edge
}

# PORTS
pin vdd m2 $right_column(vdd) $sd(vdd)
pin vss m2 $right_column(vss) $sd(vss)
pin vctrl m2 $right_column(vctrl) $gate(vctrl)
foreach net {enable up_b dn early mon} {
    pin $net m2 [lindex [span $net gate] 2] [gate_y $net]
}
for {set k 0} {$k <= 16} {incr k} {
    pin tb$k m1 [dict get $line([expr {$k + 1}]) tb_column] [expr {$top_edge - 0.1}]
}
foreach k {0 8 13 14} {
    pin ck$k m1 [ck_x $k] [expr {$ck_end + 0.1}]
}

paint_ties
select top cell
# Magic's start-up cell has no name, and writeall would try to save it.
cellname delete "(UNNAMED)"
writeall force
puts "dll_core: [format %.1f [expr {$right_column(vss) + 0.5 - $left_edge}]] x [format %.1f [expr {$top_edge - $bottom_edge}]] um, unit pitch [format %.2f $pitch] um"
quit -noprompt
