#!/usr/bin/env tclsh

namespace eval long_density {
    namespace export *
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $long_density::root benches lib linearity.tcl]
source [file join $long_density::root benches lib model.tcl]

# RUN FOLDERS
# The number that the first match of pattern picks out of a text file
proc long_density::find_number {path pattern label} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line $pattern $text -> value]} {
        error "$path holds no $label"
    }
    if {![string is double -strict $value]} {
        error "$path: '$value' is not a number for $label"
    }
    return $value
}

# One figure as a bench printed it, "name = value", in the folder's
# command.log.
proc long_density::draw_figure {folder name} {
    return [long_density::find_number [file join $folder command.log] "^$name = (\\S+)\$" $name]
}

# The dll_mismatch draw with the largest DNL among the run folders below
# runs, as signoff leaves them (runs/dll_mismatch/CORNER_sample_N). Each
# draw must have its model parameters.
proc long_density::worst_draw {runs} {
    set folders [lsort [glob -nocomplain -type d -directory [file join $runs dll_mismatch] *]]
    if {![llength $folders]} {
        error "no dll_mismatch run folders in $runs; run the sign-off first or name a run's spec folder"
    }
    set worst {}
    foreach folder $folders {
        set dnl [long_density::draw_figure $folder dnl_rms_pct]
        if {![file readable [file join $folder model.params]]} {
            error "[file join $folder model.params] is missing"
        }
        if {$worst eq {} || $dnl > [lindex $worst 1]} {
            set worst [list $folder $dnl]
        }
    }
    return $worst
}

# A single value of a model parameter file, which holds times in ns.
proc long_density::param {path key} {
    return [long_density::find_number $path "^$key\\s+(\\S+)\\s*\$" "single value of $key"]
}

# HISTOGRAM
# Codes in a time at each end of the range, to the nearest code, with one
# LSB a sixteenth of the period.
proc long_density::skip_codes {period skip} {
    if {![string is double -strict $period] || $period <= 0} {
        error "period '$period' is not a positive time"
    }
    if {![string is double -strict $skip] || $skip < 0} {
        error "'$skip' is not a time to leave out"
    }
    return [expr {round($skip * 16.0 / $period)}]
}

# Codes first to last that a run keeps: the range less a time at each end,
# and never the end codes themselves.
proc long_density::window {codes period skip} {
    set left [expr {max(1, [long_density::skip_codes $period $skip])}]
    set first $left
    set last [expr {$codes - 1 - $left}]
    if {$first >= $last} {
        error "leaving out $skip ns at each end of $codes codes leaves none"
    }
    return [list $first $last]
}

# The hits of a code-density run from its histogram's first line, checked
# against the counts: hits per code, hits in all, and those that gave no
# code or an overflow.
proc long_density::hits {path counts} {
    if {![file readable $path]} {
        error "histogram $path is missing"
    }
    set handle [open $path]
    gets $handle line
    close $handle
    if {![regexp {^# code count, (\d+) hits per code, (\d+) without a result, (\d+) overflows$} $line -> per_code none overflows]} {
        error "histogram $path does not start with its hit counts"
    }
    set total [expr {$none + $overflows}]
    foreach count $counts {
        incr total $count
    }
    if {$total != $per_code * [llength $counts]} {
        error "histogram $path holds $total hits, not $per_code for each of [llength $counts] codes"
    }
    return [dict create per_code $per_code total $total none $none overflows $overflows]
}

# DNL and INL over codes first to last, taken exactly as linearity::figures
# takes them over codes 1 to 1022: the codes either side of the window are
# its end codes.
proc long_density::figures {counts first last} {
    if {![string is integer -strict $first] || ![string is integer -strict $last]} {
        error "codes '$first' to '$last' are not whole numbers"
    }
    if {$first < 1 || $last > [llength $counts] - 2 || $first >= $last} {
        error "codes $first to $last do not lie within codes 1 to [expr {[llength $counts] - 2}]"
    }
    set figures [linearity::figures [lrange $counts [expr {$first - 1}] [expr {$last + 1}]]]
    dict set figures first_code $first
    dict set figures last_code $last
    return $figures
}

# LONG RUN
proc long_density::main {arguments} {
    variable root

    # The long run, and the run as the reference paper measured its code
    # density (High fill-factor 60x1 SPAD array with 60 sub-nanosecond
    # integrated TDCs, section III.B): about 70,000 counts a code, with the
    # first and last 10 ns of the range left out.
    set long_hits 1000000
    set reference_hits 70000
    set reference_skip_ns 10.0

    set runs [file join $root build signoff alkeda spec]
    if {[llength $arguments] > 1} {
        error "usage: linearity_long.tcl \[RUNS\], RUNS holding dll_mismatch/*/ (default $runs)"
    }
    if {[llength $arguments]} {
        set runs [file normalize [lindex $arguments 0]]
    }
    lassign [long_density::worst_draw $runs] draw draw_dnl
    set params [file join $draw model.params]
    set period [long_density::param $params period]
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is missing; install it with 'apt-get install gnuplot-nox' (Debian) and run make linearity_long again"
    }

    set work [file join $root build linearity_long]
    file mkdir $work
    puts "worst draw: $draw (DNL $draw_dnl% LSB rms in its run)"
    puts [format "%-10s %12s %14s %12s %9s %10s %9s %10s %8s %9s" run "hits a code" "hits in all" codes \
        "DNL rms" "DNL worst" "INL rms" "INL worst" "cpu (s)" "wall (s)"]
    foreach name {long reference} hits [list $long_hits $reference_hits] skip [list 0 $reference_skip_ns] {
        set histogram [file join $work histogram_$name.txt]
        set start [clock milliseconds]
        set cpu [model::run code_density [list +params=$params +histogram=$histogram +hits=$hits] $histogram]
        set wall [expr {([clock milliseconds] - $start) / 1000.0}]
        set counts [linearity::read_histogram $histogram]
        set count [dict get [long_density::hits $histogram $counts] total]
        if {$count != $hits * [llength $counts]} {
            error "$histogram holds $count hits, not $hits a code"
        }
        set figures [long_density::figures $counts {*}[long_density::window [llength $counts] $period $skip]]
        set result($name) $figures
        puts [format "%-10s %12d %14d %12s %8.3f%% %9.3f%% %8.3f%% %9.3f%% %8.1f %9.1f" $name $hits $count \
            "[dict get $figures first_code] to [dict get $figures last_code]" \
            [dict get $figures dnl_rms_pct] [dict get $figures dnl_worst_pct] \
            [dict get $figures inl_rms_pct] [dict get $figures inl_worst_pct] $cpu $wall]
    }

    # CURVE
    set dnl [linearity::dnl [linearity::read_histogram [file join $work histogram_long.txt]]]
    set inl [linearity::inl $dnl]
    set data [file join $work linearity_long.dat]
    set handle [open $data w]
    set code 1
    foreach d $dnl i $inl {
        puts $handle "$code $d $i"
        incr code
    }
    close $handle
    set dnl_rms [format %.6g [expr {[dict get $result(long) dnl_rms_pct] / 100}]]
    set inl_rms [format %.6g [expr {[dict get $result(long) inl_rms_pct] / 100}]]
    set png [file join $root doc linearity_long.png]
    set script [file join $work plot.gp]
    set handle [open $script w]
    puts $handle "set terminal pngcairo noenhanced size 640,480 font ',10'
set output '$png'
set grid
set multiplot layout 2,1 title 'Worst mismatch draw at ss ([file tail $draw]), $long_hits hits a code (model)'
set xrange \[0:1023\]
set ylabel 'DNL (LSB)'
set format x ''
plot '$data' using 1:2 with lines notitle, $dnl_rms with lines dashtype 2 lc 'black' title 'rms', -$dnl_rms with lines dashtype 2 lc 'black' notitle
set xlabel 'code'
set ylabel 'INL (LSB)'
set format x '%g'
plot '$data' using 1:3 with lines notitle, $inl_rms with lines dashtype 2 lc 'black' title 'rms', -$inl_rms with lines dashtype 2 lc 'black' notitle
unset multiplot"
    close $handle
    if {[catch {exec gnuplot $script 2>@1} message]} {
        error "gnuplot: $message"
    }
    puts "wrote $png"
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {long_density::main $argv} message]} {
        puts stderr "linearity_long: $message"
        exit 1
    }
}
