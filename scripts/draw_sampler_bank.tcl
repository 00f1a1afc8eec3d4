# DEVICE SIZES
# type w l, as in spice/sa_latch.spice and spice/sampler_bank.spice.
array set size {
    tail        {nfet 1    0.15}
    input       {nfet 0.84 0.15}
    regen_n     {nfet 0.84 0.15}
    output_n    {nfet 0.64 0.15}
    regen_p     {pfet 0.42 0.15}
    reset       {pfet 0.42 0.15}
    output_p    {pfet 0.42 0.18}
    tb16_load   {nfet 0.84 0.15}
}

# PITCHES AND TRACKS (um)
# Device slots are measured from the left column of a gap. The outer two
# hold the latch inputs, so every tb stub lands 1.115 um from a column.
set slot {1.115 2.185 3.225 4.265 5.335}
set channel_pitch 0.5
set link_pitch 0.63
set run_pitch 0.4
set run_width 0.2
set shield_width 0.14
set stub_width 0.2
set rail_width 0.32
set local_width 0.32
set q_pitch 0.5

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out
cd $out
# A cell left from an earlier run would be loaded and drawn over.
foreach cell {sa_latch sa_latch_shell sampler_bank} {
    file delete -force $cell.mag
}

set target sa_latch
source [file join $root scripts draw_lib.tcl]

# Local tracks are as wide as a via pad, so the pads leave no notches.
proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.16}] [expr {$x + 0.185}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# As wide as a via2 pad, so that pads on one link leave no notches.
proc link {x y1 y2} {
    rect m3 [expr {$x - 0.165}] $y1 [expr {$x + 0.165}] $y2
}

# Metal1 between the facing ends of two pads on one x.
proc strap {low high} {
    lassign $low x - top half
    lassign $high - bottom
    rect m1 [expr {$x - $half}] $top [expr {$x + $half}] $bottom
}

# Lowest and highest end of a device's source and drain pads, with the
# gate pad's outer edge at 0.
proc pad_ends {key gate} {
    set anchor [expr {$gate eq "top" ? "gate_top" : "gate_bottom"}]
    lassign [device_frame $key 0 0 $gate $anchor] - - - pads
    lassign [lindex $pads 1] - low high
    return [list $low $high]
}

# LATCH
# Four rows of five slots, facing in pairs across channels of metal2
# tracks. Row 1 (inputs, tail and the lower output stack) turns its gates
# to the tb tracks; rows 2 to 4 hold the regeneration pair, the cross-coupled
# and output PMOS and the precharge devices. Nets that cross rows climb on
# metal3 links, one pitch apart and mirrored about the tail. The shell is
# the same metal without devices or wells, tied to vss, for the gaps that
# hold no latch.
set link_x [dict create]
foreach net {x q p clk n qb y} index {-3 -2 -1 0 1 2 3} {
    dict set link_x $net [expr {[lindex $slot 2] + $index * $link_pitch}]
}

proc latch_device {instance key index gate y} {
    global slot shell target
    set anchor [expr {$gate eq "top" ? "gate_top" : "gate_bottom"}]
    set x [lindex $slot $index]
    if {!$shell} {
        return [lrange [place $instance $key $x $y $gate $anchor] 1 3]
    }
    lassign [device_frame $key $x $y $gate $anchor] - - - pads
    load $target
    foreach pad [lrange $pads 1 3] {
        lassign $pad px low high half
        rect m1 [expr {$px - $half}] $low [expr {$px + $half}] $high
    }
    return [lrange $pads 1 3]
}

proc draw_latch {cell shell_mode} {
    global target shell slot link_x channel_pitch latch
    set target $cell
    set shell $shell_mode
    load $cell
    set lx [dict get $link_x x]
    set lq [dict get $link_x q]
    set lp [dict get $link_x p]
    set lc [dict get $link_x clk]
    set ln [dict get $link_x n]
    set lqb [dict get $link_x qb]
    set ly [dict get $link_x y]
    set width 6.45

    # row 1
    set c0_q 0.35
    set c0_qb 0.85
    set y1 1.25
    foreach {name key index} {inp input 0  q3 output_n 1  tail tail 2  b3 output_n 3  inn input 4} {
        set pads($name) [latch_device x$name $key $index bottom $y1]
    }
    lassign [pad_ends tail bottom] - r1_top
    set c1_s [expr {$y1 + $r1_top + 0.31}]
    foreach name {qq pn vss xy} index {1 2 3 4} {
        set c1_$name [expr {$c1_s + $index * $channel_pitch}]
    }

    # row 2
    lassign [pad_ends regen_n top] r2_low
    set y2 [expr {$c1_xy + 0.3 - $r2_low}]
    foreach {name key index} {nx regen_n 0  q4 output_n 1  b4 output_n 3  ny regen_n 4} {
        set pads($name) [latch_device x$name $key $index top $y2]
    }
    lassign [tie p [expr {[lindex $slot 2] - 0.225}] [expr {$y2 - 0.98}]] - tap_pad
    set c2_x [expr {$y2 + 0.42}]
    set c2_y [expr {$c2_x + $channel_pitch}]
    set c2_clk [expr {$c2_y + $channel_pitch}]

    # row 3
    set y3 [expr {$c2_clk + 0.2}]
    foreach {name key index} {px regen_p 0  q1 output_p 1  rp reset 2  b1 output_p 3  py regen_p 4} {
        set pads($name) [latch_device x$name $key $index bottom $y3]
    }
    lassign [pad_ends regen_p bottom] - r3_top
    set c3_p [expr {$y3 + $r3_top + 0.295}]
    set c3_vdd [expr {$c3_p + $channel_pitch}]
    set c3_land [expr {$c3_vdd + $channel_pitch}]

    # row 4
    lassign [pad_ends regen_p top] r4_low
    set y4 [expr {$c3_land + 0.3 - $r4_low}]
    foreach {name key index} {rx reset 0  q2 output_p 1  rn reset 2  b2 output_p 3  ry reset 4} {
        set pads($name) [latch_device x$name $key $index top $y4]
    }
    set c4_q [expr {$y4 + 0.395}]
    set c4_qb [expr {$c4_q + $channel_pitch}]
    set c4_clk [expr {$c4_qb + $channel_pitch}]
    set c4_vdd [expr {$c4_clk + $channel_pitch}]
    set height [expr {$c4_vdd + 0.3}]
    foreach x [list [expr {([lindex $slot 0] + [lindex $slot 1]) / 2.0 - 0.225}] \
                    [expr {([lindex $slot 3] + [lindex $slot 4]) / 2.0 - 0.225}]] {
        if {!$shell} {
            lassign [tie n $x [expr {$c4_q - 0.225}]] - pad
            stub $pad $c4_vdd
        }
    }
    if {!$shell} {
        rect nwell 0.55 [expr {$y3 - 0.2}] [expr {$width - 0.55}] [expr {$c4_vdd + 0.25}]
    }

    # channel 0: output gates of row 1
    foreach {name net track} [list q3 qb $c0_qb b3 q $c0_q] {
        stub [lindex $pads($name) 2] $track
    }
    track $c0_q $lq [lindex [lindex $pads(b3) 2] 0] $::local_width
    track $c0_qb [lindex [lindex $pads(q3) 2] 0] $lqb $::local_width
    via2 $lq $c0_q
    via2 $lqb $c0_qb

    # channel 1: sources and drains of rows 1 and 2
    foreach name {inp tail inn} side {1 0 0} {
        stub [lindex $pads($name) $side] $c1_s
    }
    track $c1_s [lindex [lindex $pads(inp) 1] 0] [lindex [lindex $pads(inn) 0] 0] $::local_width
    stub [lindex $pads(q3) 0] $c1_qq
    stub [lindex $pads(b3) 1] $c1_qq
    via2 $lq $c1_qq
    via2 $lqb $c1_qq
    strap [lindex $pads(inp) 0] [lindex $pads(nx) 0]
    strap [lindex $pads(inn) 1] [lindex $pads(ny) 1]
    strap [lindex $pads(q3) 1] [lindex $pads(q4) 1]
    strap [lindex $pads(b3) 0] [lindex $pads(b4) 0]
    set p_x [lindex [lindex $pads(inp) 0] 0]
    set n_x [lindex [lindex $pads(inn) 1] 0]
    via1 $p_x $c1_pn
    via1 $n_x $c1_pn
    track $c1_pn $p_x $lp $::local_width
    track $c1_pn $ln $n_x $::local_width
    via2 $lp $c1_pn
    via2 $ln $c1_pn
    stub [lindex $pads(tail) 1] $c1_vss
    stub [lindex $pads(q4) 0] $c1_vss
    stub [lindex $pads(b4) 1] $c1_vss
    stub $tap_pad $c1_vss
    track $c1_vss 0 $width $::rail_width
    stub [lindex $pads(nx) 1] $c1_xy
    stub [lindex $pads(ny) 0] $c1_xy
    via2 $lx $c1_xy
    via2 $ly $c1_xy

    # channel 2: gates of rows 2 and 3
    foreach {low high net} {nx px y  q4 q1 x  b4 b1 y  ny py x} {
        strap [lindex $pads($low) 2] [lindex $pads($high) 2]
        via1 [lindex [lindex $pads($low) 2] 0] [set c2_$net]
    }
    track $c2_x $lx [lindex [lindex $pads(ny) 2] 0] $::local_width
    track $c2_y [lindex [lindex $pads(nx) 2] 0] $ly $::local_width
    via2 $lx $c2_x
    via2 $ly $c2_y
    stub [lindex $pads(rp) 2] $c2_clk
    via2 $lc $c2_clk

    # channel 3: sources and drains of rows 3 and 4
    foreach {low high net} {px rx {vdd x}  q1 q2 {q vdd}  b1 b2 {vdd qb}  py ry {y vdd}} {
        foreach side {0 1} strap_net $net {
            strap [lindex $pads($low) $side] [lindex $pads($high) $side]
            set strap_x [lindex [lindex $pads($low) $side] 0]
            if {$strap_net eq "vdd"} {
                via1 $strap_x $c3_vdd
            } else {
                via1 $strap_x $c3_land
                via2 [dict get $link_x $strap_net] $c3_land
            }
        }
    }
    strap [lindex $pads(rp) 1] [lindex $pads(rn) 1]
    via1 [lindex [lindex $pads(rp) 1] 0] $c3_vdd
    track $c3_vdd 0 $width $::rail_width
    # p lands a row below n, so its track and link are drawn as long as
    # those of n to keep the two inner nodes alike.
    set reset_x [lindex [lindex $pads(rp) 0] 0]
    stub [lindex $pads(rp) 0] $c3_p
    track $c3_p [expr {2 * $reset_x - $ln}] $reset_x $::local_width
    via2 $lp $c3_p
    stub [lindex $pads(rn) 0] $c3_land
    track $c3_land $reset_x $ln $::local_width
    via2 $ln $c3_land

    # channel 4: gates of row 4, and the nwell ties
    foreach name {rx rn ry} {
        stub [lindex $pads($name) 2] $c4_clk
    }
    track $c4_clk [lindex [lindex $pads(rx) 2] 0] [lindex [lindex $pads(ry) 2] 0] $::local_width
    via2 $lc $c4_clk
    stub [lindex $pads(q2) 2] $c4_qb
    track $c4_qb [lindex [lindex $pads(q2) 2] 0] $lqb $::local_width
    via2 $lqb $c4_qb
    stub [lindex $pads(b2) 2] $c4_q
    track $c4_q $lq [lindex [lindex $pads(b2) 2] 0] $::local_width
    via2 $lq $c4_q
    track $c4_vdd 0 $width $::rail_width

    # Input and clock gates reach the cell's lower edge, where the tb and
    # clock stubs of the bank meet them.
    foreach name {inp tail inn} {
        lassign [lindex $pads($name) 2] x low
        rect m1 [expr {$x - $::stub_width / 2}] 0 [expr {$x + $::stub_width / 2}] $low
    }

    # clock onto the tail gate
    lassign [lindex $pads(tail) 2] tail_x tail_low
    set clock_via [expr {$tail_low + 0.075}]
    via1 $tail_x $clock_via
    via2 $tail_x $clock_via

    # links
    link $lx $c1_xy $c3_land
    link $ly $c1_xy $c3_land
    link $lp $c1_pn $c3_land
    link $ln $c1_pn $c3_land
    link $lc [expr {$clock_via - 0.165}] $c4_clk
    link $lq [expr {$c0_q - 0.165}] $height
    link $lqb [expr {$c0_qb - 0.165}] [expr {$c4_qb + 0.165}]

    # The shell's floating pieces go to vss where they cross its rail.
    if {$shell} {
        foreach x [list $p_x $n_x] {
            via1 $x $c1_vss
        }
        foreach x [list [lindex [lindex $pads(q3) 1] 0] [lindex [lindex $pads(b3) 0] 0]] {
            via1 $x $c1_s
        }
        foreach x [list $lx $lq $lc $lqb $ly] {
            via2 $x $c1_vss
        }
        link $lx $c1_vss $c1_xy
        link $ly $c1_vss $c1_xy
        lassign [lindex $pads(tail) 0] x - - half
        rect m1 [expr {$x - $half}] $c1_s [expr {$x + $half}] $c1_vss
        via1 $x $c1_vss
    }
    paint_ties
    if {!$shell} {
        foreach name {inp inn} {
            lassign [lindex $pads($name) 2] x low
            pin $name m1 $x [expr {$low / 2}]
        }
        pin clk m2 $tail_x $c4_clk
        pin q m3 $lq [expr {$height - 0.2}]
        pin qb m3 $lqb $c4_qb
        pin vdd m2 [expr {$width / 2}] $c3_vdd
        pin vdd m2 [expr {$width / 2}] $c4_vdd
        pin vss m2 [expr {$width / 2}] $c1_vss
    }
    set latch [dict create height $height y1 $y1 c1_vss $c1_vss c3_vdd $c3_vdd c4_vdd $c4_vdd \
        well_low [expr {$y3 - 0.2}] well_high [expr {$c4_vdd + 0.25}]]
}

draw_latch sa_latch 0
draw_latch sa_latch_shell 1
puts "sa_latch: 6.45 x [format %.2f [dict get $latch height]] um"


# BANK
# The bank shares the core's x: the tb columns stand where the core's tb
# pins are, one gap of latch width apart, and gap g lies between columns g
# and g+1. Gaps -1 and 16 are dummy periods at the edges.
set handle [open dll_core.mag]
foreach line [split [read $handle] \n] {
    if {[regexp {^rlabel metal1 (-?\d+) -?\d+ -?\d+ -?\d+ \d+ tb(\d+)$} $line -> x k]} {
        set column($k) [expr {$x * 0.005}]
    }
}
close $handle
set pitch [expr {$column(1) - $column(0)}]
for {set k 0} {$k <= 16} {incr k} {
    if {![info exists column($k)] || abs($column($k) - $column(0) - $k * $pitch) > 0.003} {
        error "the core's tb$k pin is missing or off its pitch"
    }
}
if {abs($pitch - 6.45) > 0.003} {
    error "the core's tb pitch is $pitch um, and the latch is drawn for 6.45 um"
}
proc column_x {k} {
    global column pitch
    return [expr {$column(0) + $k * $pitch}]
}

# Latch k reads tb k and tb k+8. Pair i (latches i and i+8) sits on column
# i+4, midway between its two nets, in row A for even i and row B for odd
# i; latch i takes the gap left of the column and latch i+8 the gap right of
# it. Every latch turns so that the net from the left lands on its left
# input slot, which decides its mirroring. tb16 gets tb8's place, with the
# two dummies in row A either side of column 12.
set handle [open [file join $root spice sampler_bank.spice]]
foreach line [split [read $handle] \n] {
    if {[regexp {^x(\d+) clk (tb\d+) (tb\d+) q\d+ qb\d+ vdd vss sa_latch} $line -> k inp inn]} {
        set inputs($k) [list $inp $inn]
    }
}
close $handle
set latches {}
for {set i 0} {$i < 8} {incr i} {
    set row [expr {$i % 2 ? "B" : "A"}]
    foreach k [list $i [expr {$i + 8}]] gap [list [expr {$i + 3}] [expr {$i + 4}]] {
        if {![info exists inputs($k)]} {
            error "spice/sampler_bank.spice has no latch x$k"
        }
        set left tb$i
        if {$left ni $inputs($k) || "tb[expr {$i + 8}]" ni $inputs($k)} {
            error "latch x$k does not read tb$i and tb[expr {$i + 8}]"
        }
        lappend latches [list $k $row $gap [expr {[lindex $inputs($k) 0] ne $left}]]
        set occupied($row,$gap) $k
    }
}
set occupied(A,11) dummy
set occupied(A,12) dummy

# Runs: the left net of pair i runs from its column to the right latch's
# left slot, the right net from the left latch's right slot to its column.
# Both are the same length, mirrored, and end 0.35 um past their last via.
set runs {}
for {set i 0} {$i <= 8} {incr i} {
    set row [expr {$i % 2 ? "B" : "A"}]
    if {$i < 8} {
        lappend runs [list tb$i $row [expr {[column_x $i] - 0.35}] [expr {[column_x [expr {$i + 4}]] + [lindex $slot 0] + 0.35}] \
            [list [expr {[column_x [expr {$i + 3}]] + [lindex $slot 0]}] [expr {[column_x [expr {$i + 4}]] + [lindex $slot 0]}]]]
    }
    lappend runs [list tb[expr {$i + 8}] $row [expr {[column_x [expr {$i + 3}]] + [lindex $slot 4] - 0.35}] [expr {[column_x [expr {$i + 8}]] + 0.35}] \
        [list [expr {[column_x [expr {$i + 3}]] + [lindex $slot 4]}] [expr {[column_x [expr {$i + 4}]] + [lindex $slot 4]}]]]
}

# y PLAN
# From the core up: row A's outputs, row A turned over, the tb tracks of
# row A, the clock spine, the tb tracks of row B, row B and its outputs.
# Each half has nine run tracks, the last of row B's all vss, between ten
# shields, so every stub crosses the same tracks.
set height_latch [dict get $latch height]
set q_tracks 8
set q_low 0.55
set row_a [expr {$q_low + ($q_tracks - 1) * $q_pitch + 0.4 + $height_latch}]
set half_tracks 19
proc half_y {half j} {
    global row_a run_pitch half_tracks
    set base [expr {$half eq "A" ? $row_a + 0.2 : $row_a + 0.2 + ($half_tracks - 1) * $run_pitch + 1.2}]
    return [expr {$base + $j * $run_pitch}]
}
set spine [expr {[half_y A [expr {$half_tracks - 1}]] + 0.6}]
set row_b [expr {[half_y B [expr {$half_tracks - 1}]] + 0.2}]
set q_high [expr {$row_b + $height_latch + 0.5}]
set top [expr {$q_high + ($q_tracks - 1) * $q_pitch + 0.55}]
proc cell_y {row y} {
    global row_a row_b
    return [expr {$row eq "A" ? $row_a - $y : $row_b + $y}]
}
set x_left [expr {[column_x -1] - 1.2}]
set x_right [expr {[column_x 17] + 1.2}]
set vss_left [column_x -1]
set vss_right [column_x 17]
set vdd_left [expr {$vss_left - 0.8}]
set vdd_right [expr {$vss_right + 0.8}]

set target sampler_bank
load sampler_bank

# LATCHES AND SHELLS
foreach entry $latches {
    lassign $entry k row gap mirrored
    set orient [lindex {0 h v 180} [expr {($row eq "A" ? 2 : 0) + $mirrored}]]
    set x [column_x [expr {$gap + $mirrored}]]
    getcell sa_latch $orient child 0 0 parent [um $x] [um [cell_y $row 0]]
    identify x$k
}
foreach row {A B} {
    for {set gap -1} {$gap <= 16} {incr gap} {
        if {[info exists occupied($row,$gap)] && $occupied($row,$gap) ne "dummy"} {
            continue
        }
        getcell sa_latch_shell [expr {$row eq "A" ? "v" : "0"}] child 0 0 parent [um [column_x $gap]] [um [cell_y $row 0]]
        identify shell_${row}_[expr {$gap + 1}]
    }
    rect nwell [expr {[column_x -1] + 0.55}] [cell_y $row [dict get $latch well_low]] \
        [expr {[column_x 16] + 5.9}] [cell_y $row [dict get $latch well_high]]
}
foreach gap {11 12} instance {xd16a xd16b} {
    place $instance tb16_load [expr {[column_x $gap] + [lindex $slot 4]}] [cell_y A [dict get $latch y1]] top gate_top
}

# FULL-WIDTH TRACKS
# Parts of a track that a net does not use are vss fill, cut 0.3 um from
# the net. Fill and shields end on a metal2 bar at each edge of their field,
# and the bar meets the edge's vss column.
proc span {y x1 x2 width} {
    rect m2 $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}
proc fill {y x1 x2 width} {
    span $y $x1 $x2 $width
}
proc bar {x y1 y2} {
    global vss_left vss_right
    set column [expr {$x < $vss_left ? $vss_left : $vss_right}]
    rect m2 [expr {min($x, $column) - 0.16}] $y1 [expr {max($x, $column) + 0.16}] $y2
    for {set y [expr {$y1 + 0.2}]} {$y < $y2 - 0.2} {set y [expr {$y + 1.0}]} {
        via1 $column $y
    }
}
foreach row {A B} {
    set y [cell_y $row [dict get $latch c1_vss]]
    span $y $x_left $x_right $rail_width
    via1 $vss_left $y
    via1 $vss_right $y
    foreach name {c3_vdd c4_vdd} {
        set y [cell_y $row [dict get $latch $name]]
        span $y $x_left $x_right $rail_width
        via1 $vdd_left $y
        via1 $vdd_right $y
    }
}

# tb tracks
set run_index(A) 0
set run_index(B) 0
set run_track [dict create]
foreach run $runs {
    lassign $run net row x1 x2 vias
    set y [half_y $row [expr {2 * $run_index($row) + 1}]]
    incr run_index($row)
    dict set run_track $net $y
    span $y $x1 $x2 $run_width
    fill $y $x_left [expr {$x1 - 0.3}] $run_width
    fill $y [expr {$x2 + 0.3}] $x_right $run_width
}
fill [half_y B [expr {2 * $run_index(B) + 1}]] $x_left $x_right $run_width
foreach half {A B} {
    for {set j 0} {$j < $half_tracks} {incr j 2} {
        fill [half_y $half $j] $x_left $x_right $shield_width
    }
}
set field_low [expr {[half_y A 0] - 0.1}]
set field_high [expr {[half_y B [expr {$half_tracks - 1}]] + 0.1}]
bar [expr {$x_left + 0.16}] $field_low [expr {$spine - 0.4}]
bar [expr {$x_left + 0.16}] [expr {$spine + 0.4}] $field_high
bar [expr {$x_right - 0.16}] $field_low [expr {$spine - 0.4}]
bar [expr {$x_right - 0.16}] [expr {$spine + 0.4}] $field_high
span $spine [expr {$x_left + 0.8}] [expr {$x_right - 0.8}] $rail_width
pin clk m2 [column_x 8] $spine

# STUBS
# Every gap has the same three stubs in each half, across all of that
# half's tracks: the two inputs and the clock. Those without a latch are
# vss, on the shield next to the spine.
foreach half {A B} {
    set inner [half_y $half [expr {$half eq "A" ? $half_tracks - 1 : 0}]]
    set edge [cell_y $half 0]
    set end [expr {$half eq "A" ? $inner + 0.16 : $inner - 0.16}]
    for {set gap -1} {$gap <= 16} {incr gap} {
        foreach index {0 2 4} {
            set x [expr {[column_x $gap] + [lindex $slot $index]}]
            set net vss
            if {[info exists occupied($half,$gap)]} {
                if {$index == 2 && $occupied($half,$gap) ne "dummy"} {
                    set net clk
                }
                foreach run $runs {
                    if {[lindex $run 1] eq $half && [lsearch -real [lindex $run 4] $x] >= 0} {
                        set net [lindex $run 0]
                    }
                }
            }
            set reach $end
            if {$net eq "clk"} {
                set reach [expr {$half eq "A" ? $spine + 0.16 : $spine - 0.16}]
                via1 $x $spine
            } elseif {$net eq "vss"} {
                via1 $x $inner
            } else {
                via1 $x [dict get $run_track $net]
            }
            rect m1 [expr {$x - $stub_width / 2}] $edge [expr {$x + $stub_width / 2}] $reach
        }
    }
}

# q OUTPUTS
# Each q leaves at the right edge on a full-width track, and its metal3
# stub crosses all tracks of its row.
foreach row {A B} {
    set order {}
    foreach entry $latches {
        if {[lindex $entry 1] eq $row} {
            lappend order $entry
        }
    }
    set order [lsort -integer -index 2 $order]
    set tracks {}
    for {set j 0} {$j < $q_tracks} {incr j} {
        lappend tracks [expr {$row eq "A" ? $q_low + ($q_tracks - 1 - $j) * $q_pitch : $q_high + $j * $q_pitch}]
    }
    foreach entry $order y $tracks {
        lassign $entry k - gap mirrored
        set x [expr {[column_x $gap] + ($mirrored ? 6.45 - [dict get $link_x q] : [dict get $link_x q])}]
        set far [expr {$row eq "A" ? [lindex $tracks end] - 0.165 : [lindex $tracks end] + 0.165}]
        link $x [cell_y $row $height_latch] $far
        via2 $x $y
        span $y $x $x_right $rail_width
        fill $y $x_left [expr {$x - 0.5}] $rail_width
        pin q$k m2 [expr {$x_right - 0.2}] $y
    }
    bar [expr {$x_left + 0.16}] [expr {min([lindex $tracks 0], [lindex $tracks end]) - 0.2}] \
        [expr {max([lindex $tracks 0], [lindex $tracks end]) + 0.2}]
}

# COLUMNS AND EDGE STRAPS
for {set k 0} {$k <= 16} {incr k} {
    column [column_x $k] 0 $top
    via1 [column_x $k] [dict get $run_track tb$k]
    pin tb$k m1 [column_x $k] 0.2
}
foreach x [list $vss_left $vss_right] {
    column $x 0.3 [expr {$top - 0.3}]
}
foreach x [list $vdd_left $vdd_right] {
    rect m1 [expr {$x - 0.2}] 0.3 [expr {$x + 0.2}] [expr {$top - 0.3}]
}
pin vss m1 $vss_left [expr {$top / 2}]
pin vdd m1 $vdd_left [expr {$top / 2}]

paint_ties
select top cell
# Magic's start-up cell has no name, and writeall would try to save it.
cellname delete "(UNNAMED)"
writeall force
puts "sampler_bank: [format %.1f [expr {$x_right - $x_left}]] x [format %.1f $top] um, latch 6.45 x [format %.2f $height_latch] um"
quit -noprompt
