set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
set harness::tolerance 1e-9
source [file join $root benches lib measure.tcl]

# CROSSINGS
# A triangle from 0 V up to 1.8 V over 1 ns and back: mid-rail at 0.5 ns
# rising and 1.5 ns falling.
set times {0 0.5e-9 1e-9 1.5e-9 2e-9}
set wave {0 0.9 1.8 0.9 0}
check "rising crossing of a triangle" {measure::crossings $times $wave 0.9 rise} {0.5e-9} 1e-15
check "falling crossing of a triangle" {measure::crossings $times $wave 0.9 fall} {1.5e-9} 1e-15
check "interpolated crossing" {measure::crossings {0 1e-9} {0 1.8} 0.45 rise} {0.25e-9} 1e-15
check "no crossing below the level" {measure::crossings {0 1e-9} {0 0.5} 0.9 rise} {}
fails "crossing direction must be named" {measure::crossings $times $wave 0.9 up} "*rise or fall*"
fails "crossing of unequal lists" {measure::crossings {0 1} {0} 0.5 rise} "*equal*"

# PHASE ERRORS
# Phase 0 at 1 ns and 5 ns, 250 ps steps; phase 2 late by 30 ps in the
# first period and early by 12 ps in the second.
set edges [list {1e-9 5e-9} {1.25e-9 5.25e-9} {1.53e-9 5.488e-9} {1.75e-9 5.75e-9}]
check "phase errors, late and early" {concat {*}[measure::phase_errors $edges 250e-12]} \
    {1e-9 0 30e-12 0 5e-9 0 -12e-12 0} 1e-16
check "phase errors inside a window" {concat {*}[measure::phase_errors $edges 250e-12 4e-9 6e-9]} {5e-9 0 -12e-12 0} 1e-16
set late [list {1e-9} {1.25e-9} {1.70e-9}]
check "an edge more than half a step out is not matched" {measure::phase_errors $late 250e-12} {}
fails "phase errors need every phase" {measure::phase_errors [list {1e-9} {}] 250e-12} "*no edges*"

# OFFSETS
# Tap 16 against tap 0 one period later: 4 ns +30 ps, then -20 ps, then an
# edge 3 ns out that the window drops.
set references {0 4e-9 8e-9}
set others {4.03e-9 7.98e-9 15e-9}
check "offsets, late then early" {concat {*}[measure::offsets $references $others 4e-9 1e-9]} \
    {0 30e-12 4e-9 -20e-12} 1e-16
check "offsets, swapped signs" {concat {*}[measure::offsets $references {3.97e-9 8.02e-9} 4e-9 1e-9]} \
    {0 -30e-12 4e-9 20e-12} 1e-16
fails "offsets of nothing" {measure::offsets {} {1} 4e-9 1e-9} "*need*"

# VALUES AT EVENTS
# Tap-16 errors of +30 ps at 0, -20 ps at 4 ns and +5 ps at 8 ns; events at
# 3.9 ns, 4 ns and 9 ns take the last value at or before them.
set pairs {{0 30e-12} {4e-9 -20e-12} {8e-9 5e-12}}
check "values at events, last sample before" {measure::at_events $pairs {3.9e-9 4e-9 9e-9}} \
    {30e-12 -20e-12 5e-12} 1e-16
check "values at events, events in any order" {measure::at_events $pairs {9e-9 0.5e-9}} {5e-12 30e-12} 1e-16
fails "values at an event before the first sample" {measure::at_events $pairs {-1e-9}} "*before the first*"
fails "values at events from pairs out of order" {measure::at_events {{4e-9 1} {0 2}} {5e-9}} "*rising order*"
fails "values at events from a garbled pair" {measure::at_events {{0 x}} {1e-9}} "*rising order*"
fails "values at no events" {measure::at_events $pairs {}} "*need*"

# DELAYS
# A line of 1.5 ns then 2.5 ns on a 4 ns reference: the first later edge,
# never the nearest (which for 2.5 ns is the one 1.5 ns before the next
# reference); the last reference has no later edge and is left out.
check "delays, first later edge" {concat {*}[measure::delays {0 4e-9 8e-9} {1.5e-9 6.5e-9}]} \
    {0 1.5e-9 4e-9 2.5e-9} 1e-16
check "delays, equal edge is not later" {concat {*}[measure::delays {0 4e-9} {0 4e-9 5e-9}]} \
    {0 4e-9 4e-9 1e-9} 1e-16
fails "delays of nothing" {measure::delays {0} {}} "*need*"
fails "delays of a garbled edge" {measure::delays {0 x} {1e-9}} "*rising order*"
fails "delays of edges out of order" {measure::delays {0 4e-9} {5e-9 1e-9}} "*rising order*"

# WORST
check "worst keeps its sign, large last" {measure::worst {10 -20 30 -60}} {-60}
check "worst keeps its sign, large first" {measure::worst {-60 30 -20 10}} {-60}
check "worst of positives" {measure::worst {5 40 7}} {40}
fails "worst of nothing" {measure::worst {}} "*no values*"

# STEPS AND MEDIAN
check "steps of a ramp" {measure::steps {0 2 4 6 8} 2} {2 2 2}
check "steps of a falling ramp" {measure::steps {8 6 4 2 0} 1} {-2 -2 -2 -2}
check "steps of a bend" {measure::steps {0 1 2 5 8} 1} {1 1 3 3}
fails "steps need enough values" {measure::steps {0 1} 2} "*more than*"
check "median, odd count" {measure::median {5 1 9}} {5}
check "median, even count" {measure::median {4 1 9 2}} {3}
fails "median of nothing" {measure::median {}} "*no values*"

# SETTLING
set times {0 1 2 3 4 5}
check "settles at the last entry into the band" {measure::settle_time $times {50 10 30 20 5 -5} 25} {3}
check "settles from the start" {measure::settle_time $times {1 2 3 4 5 6} 25} {0}
check "a negative excursion counts" {measure::settle_time $times {1 -40 3 4 5 6} 25} {2}
fails "never settles" {measure::settle_time $times {1 2 3 4 5 60} 25} "*still outside*"

# CODES
# A perfect quantiser: each code is floor((start phase + interval) / LSB) -
# floor(start phase / LSB), with the start 0.1 ns into a bin. For the twelve
# intervals 5.13 + k * 21.37 ns the raw errors span a known range.
set intervals {}
set codes {}
for {set k 0} {$k < 12} {incr k} {
    set interval [expr {5.13 + $k * 21.37}]
    lappend intervals $interval
    lappend codes [expr {int(floor((0.1 + $interval) / 0.25))}]
}
set result [measure::code_errors $codes $intervals 0.25]
set raw [dict get $result raw]
check "perfect quantiser, first raw error" {lindex $raw 0} {-0.52} 1e-9
check "perfect quantiser, worst after offset removal" {dict get $result worst} {0.36} 1e-9
check "perfect quantiser, offset is the midpoint" {dict get $result offset} {-0.16} 1e-9
set shifted {}
foreach code $codes {
    lappend shifted [expr {$code + 3}]
}
check "a constant code offset is removed" {dict get [measure::code_errors $shifted $intervals 0.25] worst} {0.36} 1e-9
set wrong [lreplace $codes 5 5 [expr {[lindex $codes 5] + 2}]]
check "one code two LSB high" {dict get [measure::code_errors $wrong $intervals 0.25] worst} {1.30} 1e-9
set wrong [lreplace $codes 5 5 [expr {[lindex $codes 5] - 2}]]
check "one code two LSB low" {dict get [measure::code_errors $wrong $intervals 0.25] worst} {1.06} 1e-9
# The same quantiser on the channel bench's own schedule: the first START
# 1601.3 ns after a tap-0 edge and each next one 60.3 ns after the last STOP.
set start 1601.3
set codes {}
for {set k 0} {$k < 12} {incr k} {
    set stop [expr {$start + [lindex $intervals $k]}]
    lappend codes [expr {int(floor(round($stop / 0.25 * 1e9) / 1e9)) - int(floor(round($start / 0.25 * 1e9) / 1e9))}]
    set start [expr {$stop + 60.3}]
}
check "perfect quantiser on the bench schedule" {dict get [measure::code_errors $codes $intervals 0.25] worst} {0.56} 1e-9
check "a doubled LSB shows" {expr {[dict get [measure::code_errors $codes $intervals 0.5] worst] > 10}} {1}
fails "codes and intervals differ in length" {measure::code_errors {1 2} {1} 0.25} "*equal*"
fails "a code that is not a number" {measure::code_errors {1 x} {1 2} 0.25} "*not a code*"

# AVERAGES
set times {0 1 2 3 4}
check "average of a constant" {measure::average $times {2 2 2 2 2} 0 4} {2}
check "average of a ramp" {measure::average $times {0 1 2 3 4} 0 4} {2}
check "average over an inner window" {measure::average $times {0 1 2 3 4} 1.5 3.5} {2.5}
check "average of a pulse, one quarter high" {measure::average {0 1 1 2 2 4} {0 0 4 4 0 0} 0 4} {1}
fails "average window outside the samples" {measure::average $times {0 1 2 3 4} 0 5} "*outside*"
fails "average window of no length" {measure::average $times {0 1 2 3 4} 2 2} "*positive*"

# VALUE AT A TIME
check "value between samples" {measure::value_at {0 1 2} {0 10 30} 1.5} {20}
check "value on a sample" {measure::value_at {0 1 2} {0 10 30} 1} {10}
check "value falling" {measure::value_at {0 2} {1.8 0} 0.5} {1.35}
fails "value after the last sample" {measure::value_at {0 1 2} {0 10 30} 3} "*outside*"

# READING
set folder [file join $root build tests]
file mkdir $folder
set path [file join $folder table.txt]
set handle [open $path w]
puts $handle " time v(a) v(b)"
puts $handle " 0.0 1.0 2.0"
puts $handle " 1.0e-9 1.5 2.5"
close $handle
set table [measure::read_table $path]
check "table column" {measure::column $table v(b)} {2.0 2.5}
fails "missing column" {measure::column $table v(c)} "*no vector*"
set handle [open $path w]
puts $handle " time v(a)"
puts $handle " 0.0 1.0"
puts $handle " 1.0e-9 nan"
close $handle
fails "garbled table" {measure::read_table $path} "*not a number*"
set handle [open $path w]
puts $handle " time v(a)"
puts $handle " 0.0 1.0 3.0"
close $handle
fails "table row with an extra field" {measure::read_table $path} "*fields*"
fails "missing table" {measure::read_table [file join $folder absent.txt]} "*missing*"

# TAP MEANS
# Two periods: phase 1 at +10 then +30 ps, phase 2 at -20 then -40 ps.
set rows {{1e-9 10e-12 -20e-12} {5e-9 30e-12 -40e-12}}
check "tap means of two periods" {measure::tap_means $rows} {20e-12 -30e-12} 1e-16
check "tap means of one period" {measure::tap_means [lrange $rows 0 0]} {10e-12 -20e-12} 1e-16
check "tap means from the phase errors" {measure::tap_means [measure::phase_errors $edges 250e-12]} {0 9e-12 0} 1e-16
fails "tap means of nothing" {measure::tap_means {}} "*no rows*"
fails "tap means of unequal rows" {measure::tap_means {{0 1 2} {4 1}}} "*differ*"
fails "tap means of a garbled error" {measure::tap_means {{0 1 x}}} "*not a phase error*"
fails "tap means of a bare time" {measure::tap_means {{0}}} "*at least one*"

# LARGEST DIFFERENCE
check "largest difference, worst last" {measure::largest_difference {1 2 3} {1 2.5 1}} {2}
check "largest difference, lists swapped" {measure::largest_difference {1 2.5 1} {1 2 3}} {-2}
check "largest difference, worst first" {measure::largest_difference {-4 2 3} {0 2.5 3}} {-4}
fails "largest difference of unequal lists" {measure::largest_difference {1 2} {1}} "*equal*"
fails "largest difference of nothing" {measure::largest_difference {} {}} "*equal*"
fails "largest difference of a garbled delay" {measure::largest_difference {1 x} {1 2}} "*not a number*"
