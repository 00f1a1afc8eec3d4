set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root benches lib linearity.tcl]
source [file join $root benches lib model.tcl]

set binary [file join $root build model code_density]
set work [file join $root build model tests]
file mkdir $work

# MODEL TESTBENCH
# The package must build in Icarus as well, since the logic bench uses it
# there.
set image [file join $work model_tb.vvp]
file delete -force $image
set sources [list [file join $root model alkeda_model_pkg.sv] [file join $root model model_tb.sv]]
if {[catch {exec iverilog -g2012 -Wall -I [file join $root benches] -o $image {*}$sources 2>@1} output]} {
    report 0 "model testbench compiles in Icarus" [string range $output 0 400]
} else {
    set status [catch {exec vvp -n $image 2>@1} output]
    set cases 0
    foreach line [split $output \n] {
        if {[regexp {^(not )?ok - } $line]} {
            puts $line
            incr cases
        } elseif {[string match "#*" $line]} {
            puts $line
        }
    }
    report [expr {!$status && $cases == 11 && [string match {*$finish called*} $output]}] \
        "model testbench runs its 11 cases to the end" "$cases cases, status $status"
}

# CODE DENSITY
proc density {params hits} {
    set histogram [file join $::work [file rootname [file tail $params]].txt]
    file delete -force $histogram
    exec $::binary +params=$params +histogram=$histogram +hits=$hits 2>@1
    return [linearity::read_histogram $histogram]
}

proc rejects {name params pattern} {
    set histogram [file join $::work rejected.txt]
    file delete -force $histogram
    set status [catch {exec $::binary +params=$params +histogram=$histogram +hits=10 2>@1} output]
    report [expr {$status && [string match $pattern $output] && ![file exists $histogram]}] $name \
        [lindex [split $output \n] 0]
}

proc mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

if {![file executable $binary]} {
    report 0 "code-density binary is built (make model)"
    exit 1
}

# An ideal converter leaves only the counting floor, 1/sqrt(2000) = 2.24%,
# and code 0 gets half the hits of a full code.
if {[catch {density [case model_ideal.params] 2000} counts]} {
    report 0 "ideal converter runs" $counts
} else {
    set figures [linearity::figures $counts]
    set dnl [dict get $figures dnl_rms_pct]
    report [expr {abs($dnl - 2.236) < 0.25}] "ideal converter, DNL at the counting floor" "[format %.3f $dnl]%"
    set full [mean [lrange $counts 1 end-1]]
    report [expr {abs($full - 2000) < 2}] "ideal converter, 2000 hits per code" "[format %.1f $full]"
    report [expr {abs([lindex $counts 0] - 1000) < 120}] "ideal converter, half the hits at code 0" \
        [lindex $counts 0]
}

# Phase 5 late by 0.8 LSB makes fine code 4 1.8 LSB wide and code 5 0.2 LSB.
# The sliding scale turns that into a DNL of +0.8 x 0.8 x 2 / 16 = +8% at
# every code that is a multiple of 16 and -0.8 x 0.8 / 16 = -4% on either
# side of it, with nothing at the codes between.
if {[catch {density [case model_phase_late.params] 5000} counts]} {
    report 0 "late phase runs" $counts
} else {
    set dnl [linearity::dnl $counts]
    foreach residue {0 1 15 2} {
        set values($residue) {}
    }
    set code 0
    foreach value $dnl {
        incr code
        set residue [expr {$code % 16}]
        if {$residue > 1 && $residue < 15} {
            set residue 2
        }
        lappend values($residue) [expr {100 * $value}]
    }
    foreach residue {0 1 15 2} want {8 -4 -4 0} {
        set got [mean $values($residue)]
        set which [expr {$residue == 2 ? "2 to 14" : $residue}]
        report [expr {abs($got - $want) < 0.6}] "late phase, mean DNL at codes $which mod 16 is $want%" \
            "[format %.2f $got]%"
    }
}

# BAD PARAMETER FILES
rejects "missing parameter file" [case no_such.params] "*cannot open*"
rejects "garbled parameter" [case model_garbled.params] "*'0.2O' is not a number*"
rejects "parameter file without a key" [case model_missing_key.params] "*no stop_offset*"
rejects "short row of phase values" [case model_short_row.params] "*jitter takes 16 values*"

# EVENT CODES
# START and STOP paths of 0.7 ns and 0.5 ns: 12.6 ns from a START at
# 80.7 ns reaches the latches as 12.4 ns, code 50. Then a STOP before its
# START, an overflow (code 1040) and the top code.
set params [dict merge [model::ideal 4e-9] {start_delay 0.7e-9 stop_delay 0.5e-9 clock_offset 0.2e-9}]
set events {80.7e-9 93.3e-9 100e-9 90e-9 80e-9 340e-9 80e-9 335.9e-9}
if {[catch {lindex [model::codes $work $params $events] 0} codes]} {
    report 0 "model codes of four events" $codes
} else {
    report [expr {$codes eq {50 -1 1024 1023}}] "model codes of four events" $codes
}
set errors {}
for {set k 1} {$k <= 16} {incr k} {
    lappend errors [expr {$k == 5 ? 30e-12 : ($k == 9 ? -12e-12 : 0.0)}]
}
set edges [model::edge_times 4e-9 $errors]
report [expr {[llength $edges] == 16 && [lindex $edges 0] == 0.0 && abs([lindex $edges 5] - 1.28e-9) < 1e-18
              && abs([lindex $edges 9] - 2.238e-9) < 1e-18 && abs([lindex $edges 15] - 3.75e-9) < 1e-18}] \
    "phase edges from the mean phase errors" $edges
report [expr {[catch {model::write_params [file join $work bad.params] [dict remove $params jitter]} message]
              && [string match "*no jitter*" $message]}] "parameters without a key are refused"
report [expr {[catch {model::write_params [file join $work bad.params] [dict replace $params jitter {0 0}]} message]
              && [string match "*2 values*" $message]}] "a short row of parameters is refused"
set status [catch {model::run event_codes [list +params=[case model_ideal.params] \
    +events=[case model_events_garbled.txt] +codes=[file join $work garbled_codes.txt]] \
    [file join $work garbled_codes.txt]} message]
report [expr {$status && [string match "*failed*" $message]}] "garbled event list stops the run" $message

# BENCH HELPERS
report [expr {abs([model::spice_number 350p] - 350e-12) < 1e-24 && abs([model::spice_number 1.5n] - 1.5e-9) < 1e-21
              && abs([model::spice_number 2meg] - 2e6) < 1e-6 && [model::spice_number 0.2] == 0.2}] \
    "SPICE values with their suffixes"
report [expr {[catch {model::spice_number 3x5p}]}] "a garbled SPICE value is refused"
report [expr {abs([model::agreement {10 20 31 40} {10 21 30 45} {1 1 1 0}] - sqrt(2 / 3.)) < 1e-12}] \
    "model agreement over the valid conversions only"
report [expr {abs([model::agreement {12 20} {10 20} {1 1}] - sqrt(2)) < 1e-12}] "model agreement, one code 2 off"
report [expr {[catch {model::agreement {-1 20} {10 20} {1 1}} message] && [string match "*no valid code*" $message]}] \
    "a model without a code for a valid conversion is refused"
report [expr {[catch {model::agreement {10 20} {10 20} {0 0}} message] && [string match "*no valid*" $message]}] \
    "no valid conversion to compare"

# EDGE SHAPES
# A 0 to 1.8 V square wave with 100 ps ramps, rising through 0.9 V at 1.05
# and 5.05 ns: the shape of the second rising edge, from 300 ps before to
# 500 ps after its crossing, holds the samples at 4.9, 5.0, 5.1 and 5.3 ns.
source [file join $root benches lib measure.tcl]
set times {}
set levels {}
foreach {time level} {0 0 1e-9 0 1.1e-9 1.8 3e-9 1.8 3.1e-9 0 4.9e-9 0 5e-9 0 5.1e-9 1.8 5.3e-9 1.8 7e-9 1.8} {
    lappend times $time
    lappend levels $level
}
set shape [model::edge_shape $times $levels 0.9 rise]
set want {-150e-12 0 -50e-12 0 50e-12 1.8 250e-12 1.8}
set good [expr {[llength $shape] == [llength $want]}]
foreach a $shape b $want {
    if {$good && abs($a - $b) > 1e-16} {
        set good 0
    }
}
report $good "edge shape around the second rising edge" $shape
report [expr {[catch {model::edge_shape {0 1e-9} {0 1.8} 0.9 rise} message] && [string match "*fewer than 2*" $message]}] \
    "edge shape needs a second edge"
set pwl [model::shape_pwl {-50e-12 0 50e-12 1.8} 1.5n 0 1.8]
report [expr {$pwl eq "pwl(0 0 {-5e-11+1.5n} 0 {5e-11+1.5n} 1.8 20n 1.8)"}] "edge shape as a shifted PWL source" $pwl

# LATCH INPUT PAIRS
# tb k is on the positive input for odd k and the negative one for even k,
# against tb k+8 (mod 16).
report [expr {[model::pair_inputs 1] eq {1 9} && [model::pair_inputs 0] eq {8 0}
              && [model::pair_inputs 15] eq {15 7} && [model::pair_inputs 8] eq {0 8}}] \
    "latch input pairs: tb k against tb k+8, tb k positive for odd k" \
    "[model::pair_inputs 1] [model::pair_inputs 0] [model::pair_inputs 15] [model::pair_inputs 8]"
report [expr {[catch {model::pair_inputs 16} message] && [string match "*0 to 15*" $message]}] "phase 16 has no latch pair"

# A pair whose positive input rises from 0 to 1.8 V over 1.0 to 1.2 ns while
# the negative one falls over 1.1 to 1.3 ns crosses at 1.15 ns, where both
# are at 1.35 V. Swapped, the pair never rises through zero.
set times {0 1.0e-9 1.1e-9 1.15e-9 1.2e-9 1.3e-9 2e-9}
set up {0 0 0.9 1.35 1.8 1.8 1.8}
set down {1.8 1.8 1.8 1.35 0.9 0 0}
set at [model::pair_crossings $times $up $down]
report [expr {[llength $at] == 1 && abs([lindex $at 0] - 1.15e-9) < 1e-15}] "pair crossing where the inputs meet" $at
report [expr {[llength [model::pair_crossings $times $down $up]] == 0}] "no passing crossing with the inputs swapped"
report [expr {[catch {model::pair_crossings $times $up {0 1}} message] && [string match "*as long as*" $message]}] \
    "a pair waveform of the wrong length is refused"

# Sixteen tb nets over 20 ns with steps between 0.1 and 1.7 V. Phase k's
# edge is at k + 0.25 ns, rising for odd k and falling for even k, as the
# tap buffers give; tb k for k below 8 switches back 8 ns later, and tb k+8
# is its complement. Each latch pair then crosses in its passing direction
# once, at its phase's edge.
set times {}
for {set t 0} {$t <= 40} {incr t} {
    lappend times [expr {$t * 0.5e-9}]
}
set waves {}
for {set k 0} {$k < 8} {incr k} {
    set edge [expr {$k * 1e-9 + 0.25e-9}]
    set before [expr {$k % 2 ? 0.1 : 1.7}]
    set after [expr {1.8 - $before}]
    lappend waves [lmap t $times {expr {$t < $edge || $t > $edge + 8e-9 ? $before : $after}}]
}
for {set k 8} {$k < 16} {incr k} {
    lappend waves [lmap v [lindex $waves [expr {$k - 8}]] {expr {1.8 - $v}}]
}
set found [model::boundaries $times $waves]
set good [expr {[llength $found] == 16}]
for {set k 0} {$good && $k < 16} {incr k} {
    set want [expr {$k * 1e-9 + 0.25e-9}]
    set list [lindex $found $k]
    if {[llength $list] != 1 || abs([lindex $list 0] - $want) > 1e-15} {
        set good 0
    }
}
report $good "sixteen boundaries from tb k against tb k+8" [lrange $found 0 3]
report [expr {[catch {model::boundaries $times [lrange $waves 0 14]} message] && [string match "*tb0 to tb15*" $message]}] \
    "boundaries need all sixteen tb waveforms"

# Pair shapes: both inputs cut around the crossing, time zero there.
lassign [model::pair_shapes {0 1.0e-9 1.1e-9 1.15e-9 1.2e-9 1.3e-9 2e-9} $up $down 0] positive negative
report [expr {[lrange $positive 4 5] eq {0.0 1.35} && [lindex $negative 1] == 1.8 && [lindex $negative end] == 0}] \
    "pair shapes start at the crossing's time zero" "$positive / $negative"
report [expr {[catch {model::pair_shapes $times [lindex $waves 1] [lindex $waves 9]} message] && [string match "*fewer than 2*" $message]}] \
    "pair shapes need a second crossing"

# METASTABLE WINDOW
# Edges 2 ps before and 3 ps after an aperture of 95 ps give a 5 ps window;
# edges that do not enclose the aperture, in either order, are refused.
set window [model::window 93e-12 95e-12 98e-12]
report [expr {abs($window - 5e-12) < 1e-18}] "metastable window between its edges" $window
report [expr {[catch {model::window 98e-12 95e-12 93e-12} message] && [string match "*do not enclose*" $message]}] \
    "metastable window edges swapped are refused" $message
report [expr {[catch {model::window 96e-12 95e-12 98e-12} message] && [string match "*do not enclose*" $message]}] \
    "an early edge after the aperture is refused" $message
report [expr {[catch {model::window 93e-12 95e-12 garbled} message] && [string match "*'garbled' is not a time*" $message]}] \
    "a garbled window edge is refused" $message

# APERTURE DECK
# Every latch takes the rising shape on its positive input and the falling
# one on its negative input, starts from a low decision and is a latch of
# its own.
source [file join $root benches lib bench.tcl]
set env(SIGNOFF_HEADER) header.spice
set env(SIGNOFF_NETLIST) cells.spice
set deck [file join $work aperture_test.sp]
model::aperture_deck $deck "Aperture deck test" 1.8 {-50e-12 0 50e-12 1.8} {-50e-12 0 50e-12 1.8} {-50e-12 1.8 50e-12 0} 3
set handle [open $deck]
set text [read $handle]
close $handle
report [expr {[regexp -line {^xl2 clock p_l2 n_l2 q_l2 qb_l2 vdd 0 sa_latch$} $text]
              && [regexp -line {^vp_l2 p_l2_source 0 pwl\(0 0 \{-5e-11\+0.5n\+d_l2\} 0 } $text]
              && [regexp -line {^vn_l2 n_l2_source 0 pwl\(0 1.8 \{-5e-11\+0.5n\+d_l2\} 1.8 } $text]}] \
    "aperture deck puts the rising shape on the positive input and the falling one on the negative"
report [expr {[string match "*v(q_l3)=0 v(qb_l3)={vdd}*" $text]}] "aperture deck starts each latch from a low decision"
report [expr {[regexp -all -line {^xl\d+ clock } $text] == 3}] "aperture deck holds the latches asked for"
report [expr {[regexp -all -line {^  if step = 0 & apart_l1 < 0.9$} $text] == 2}] "both window edges read x and y half the supply apart"
report [expr {[catch {model::aperture_deck $deck "none" 1.8 {} {} {} 0} message] && [string match "*at least one latch*" $message]}] \
    "an aperture deck without latches is refused"
