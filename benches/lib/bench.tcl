namespace eval bench {
    namespace export *
}

# SETTINGS FROM SIGN-OFF
proc bench::setting {name} {
    set key SIGNOFF_[string toupper $name]
    if {![info exists ::env($key)] || $::env($key) eq {}} {
        error "$key is not set; run this bench through signoff"
    }
    return $::env($key)
}

set bench::root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

# NGSPICE
# Runs a deck in its own folder and returns the log. Any error line, a
# failed measure or a non-zero exit stops the bench, since its figures would
# be worthless.
proc bench::ngspice {deck} {
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    set status [catch {
        exec bash -c "cd '$folder' && ngspice -b '[file tail $deck]' > '[file tail $log]' 2>&1; status=\$?; times; exit \$status"
    } times]
    set handle [open $log]
    set text [read $handle]
    close $handle
    set lines [split $times \n]
    if {[llength $lines] >= 2 && [regexp {(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s} [lindex $lines 1] -> um us sm ss]} {
        set ::bench::cpu_seconds [expr {60 * $um + $us + 60 * $sm + $ss}]
    } else {
        set ::bench::cpu_seconds {}
    }
    set bad [regexp -all -inline -line {^.*(?:[Ee]rror|ERROR|Timestep too small|simulation\(s\) aborted|failed!|IC on non-existent node).*$} $text]
    if {$status || [llength $bad]} {
        error "ngspice failed on $deck: [join [lrange $bad 0 4] {; }] (see $log)"
    }
    return $text
}

proc bench::cpu_seconds {} {
    if {![info exists ::bench::cpu_seconds] || $::bench::cpu_seconds eq {}} {
        error "no processor time was recorded for the last ngspice run"
    }
    return $::bench::cpu_seconds
}

# PIECEWISE-LINEAR SOURCES
# A PWL list for a signal that is low except for pulses {start width ...},
# with the given edge time, all in seconds.
proc bench::pulses {high edge starts_widths} {
    set points [list 0 0]
    foreach {start width} $starts_widths {
        lappend points $start 0 [expr {$start + $edge}] $high \
            [expr {$start + $edge + $width}] $high [expr {$start + 2 * $edge + $width}] 0
    }
    return $points
}

proc bench::pwl {points} {
    set text {}
    foreach {time value} $points {
        append text [format " %.12g %s" $time $value]
    }
    return "pwl($text )"
}

proc bench::print {name value} {
    puts [format "%s = %.6g" $name $value]
}
