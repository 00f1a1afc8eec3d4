#!/usr/bin/env tclsh
# Draws the datasheet's curves (doc/*.png) with gnuplot from the run folders
# that a whole sign-off run leaves in build/signoff/alkeda/spec.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib linearity.tcl]
set runs [file join $root build signoff alkeda spec]
if {[llength $argv]} {
    set runs [file normalize [lindex $argv 0]]
}
set work [file join $root build plots]
file mkdir $work
set period 4e-9
set half 0.9

proc fail {message} {
    puts stderr "plot_datasheet: $message"
    exit 1
}

if {[auto_execok gnuplot] eq ""} {
    fail "gnuplot is missing; install it with 'apt-get install gnuplot-nox' (Debian) and run make plots again"
}

proc need {path} {
    if {![file readable $path]} {
        fail "$path is missing; run the sign-off first"
    }
    return $path
}

proc write_data {name rows} {
    global work
    set path [file join $work $name]
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
    return $path
}

proc gnuplot {script} {
    global work
    set path [file join $work plot.gp]
    set handle [open $path w]
    puts $handle "set terminal pngcairo noenhanced size 640,400 font ',10'\nset grid\n$script"
    close $handle
    if {[catch {exec gnuplot $path 2>@1} message]} {
        fail "gnuplot: $message"
    }
}

proc figures {log} {
    set values [dict create]
    set handle [open [need $log]]
    foreach line [split [read $handle] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    close $handle
    return $values
}

# LOCK TRANSIENT
# Control voltage and tap-16 error from enable, acquisition bench at tt.
set folder [file join $runs acquisition tt]
set table [measure::read_table [need [file join $folder acquisition.txt]]]
set time [measure::column $table time]
set control [measure::column $table v(vctrl)]
set from 40e-9
set first [measure::crossings $time [measure::column $table v(tb0)] $half fall]
set last [measure::crossings $time [measure::column $table v(tb16)] $half fall]
set rows {}
foreach pair [measure::offsets $first $last $period [expr {$period / 2}]] {
    lassign $pair at error
    if {$at >= $from} {
        lappend rows [list [expr {($at - $from) * 1e9}] [expr {$error * 1e12}] \
            [measure::value_at $time $control $at]]
    }
}
if {![llength $rows]} {
    fail "no tap-16 edges after enable in $folder"
}
set lock [format %.1f [dict get [figures [file join $folder command.log]] lock_ns]]
set data [write_data lock.dat $rows]
gnuplot "set output '[file join $root doc lock_transient.png]'
set title 'Lock from enable at tt (acquisition bench, extracted core)'
set xlabel 'time from enable (ns)'
set ylabel 'tap-16 error (ps)'
set y2label 'control (V)'
set ytics nomirror
set y2tics
set yrange \[-2100:2100\]
set arrow from $lock, graph 0 to $lock, graph 1 nohead dashtype 2
set label 'lock $lock ns' at $lock, graph 0.6 right offset -1,0
set key at graph 0.98, graph 0.3 right
plot '$data' using 1:2 with lines title 'tap-16 error', '$data' using 1:3 axes x1y2 with lines title 'control'"

# CONVERSION ERRORS
# The twelve code errors after offset removal at each corner, channel bench.
set rows {}
foreach corner {tt ss ff} {
    set values [figures [file join $runs channel $corner command.log]]
    for {set k 1} {$k <= 12} {incr k} {
        if {![dict exists $values code_error_$k]} {
            fail "channel at $corner printed no code_error_$k"
        }
        lappend errors($k) [dict get $values code_error_$k]
    }
}
for {set k 1} {$k <= 12} {incr k} {
    lappend rows [concat $k $errors($k)]
}
set data [write_data conversion.dat $rows]
gnuplot "set output '[file join $root doc conversion_errors.png]'
set title 'Twelve conversions, error after offset removal (channel bench, extracted core)'
set xlabel 'conversion (5.13 ns + k x 21.37 ns)'
set ylabel 'code error (LSB)'
set yrange \[-1.2:1.2\]
set xtics 1
set xrange \[0.5:12.5\]
set key below horizontal
set style data linespoints
plot '$data' using 1:2 title 'tt', '' using 1:3 title 'ss', '' using 1:4 title 'ff', 1 with lines dashtype 2 lc 'black' title 'limit', -1 with lines dashtype 2 lc 'black' notitle"
# LINEARITY
# DNL and INL of codes 1 to 1022 for the mismatch draw with the largest DNL.
set worst {}
foreach folder [glob -nocomplain -directory [file join $runs dll_mismatch] -type d *] {
    set values [figures [file join $folder command.log]]
    if {![dict exists $values dnl_rms_pct]} {
        fail "$folder printed no dnl_rms_pct"
    }
    if {$worst eq {} || [dict get $values dnl_rms_pct] > [lindex $worst 1]} {
        set worst [list $folder [dict get $values dnl_rms_pct] [dict get $values inl_rms_pct]]
    }
}
if {$worst eq {}} {
    fail "no dll_mismatch draws in $runs"
}
lassign $worst folder dnl_rms inl_rms
set dnl [linearity::dnl [linearity::read_histogram [need [file join $folder histogram.txt]]]]
set inl [linearity::inl $dnl]
set rows {}
set code 1
foreach d $dnl i $inl {
    lappend rows [list $code $d $i]
    incr code
}
set data [write_data linearity.dat $rows]
set draw [file tail $folder]
gnuplot "set output '[file join $root doc linearity.png]'
set title 'Worst mismatch draw at ss ($draw): DNL [format %.1f $dnl_rms]% and INL [format %.1f $inl_rms]% LSB rms (model)'
set xlabel 'code'
set ylabel 'LSB'
set xrange \[0:1023\]
set key below horizontal
plot '$data' using 1:2 with lines title 'DNL', '' using 1:3 with lines title 'INL'"
puts "plot_datasheet: wrote doc/lock_transient.png, doc/conversion_errors.png and doc/linearity.png from $runs"
