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
# Runs decks, each in its own folder, at the same time, and returns their
# logs. Any error line, a failed measure or a non-zero exit stops the bench,
# since its figures would be worthless. The processor time of all of them is
# kept for bench::cpu_seconds.
proc bench::ngspice_all {decks} {
    set pipes {}
    foreach deck $decks {
        set folder [file dirname $deck]
        set log [file rootname $deck].log
        lappend pipes [open "|bash -c {cd '$folder' && ngspice -b '[file tail $deck]' > '[file tail $log]' 2>&1; status=\$?; times; exit \$status}" r]
    }
    set total 0.0
    set logs {}
    foreach deck $decks pipe $pipes {
        set times [read $pipe]
        set status [catch {close $pipe}]
        set log [file rootname $deck].log
        set handle [open $log]
        set text [read $handle]
        close $handle
        set lines [split $times \n]
        if {$total ne {} && [llength $lines] >= 2 &&
            [regexp {(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s} [lindex $lines 1] -> um us sm ss]} {
            set total [expr {$total + 60 * $um + $us + 60 * $sm + $ss}]
        } else {
            set total {}
        }
        set bad [regexp -all -inline -line {^.*(?:[Ee]rror|ERROR|Timestep too small|simulation\(s\) aborted|failed!|IC on non-existent node).*$} $text]
        if {$status || [llength $bad]} {
            error "ngspice failed on $deck: [join [lrange $bad 0 4] {; }] (see $log)"
        }
        lappend logs $text
    }
    set ::bench::cpu_seconds $total
    return $logs
}

proc bench::ngspice {deck} {
    return [lindex [bench::ngspice_all [list $deck]] 0]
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

# KIT CELLS
# A kit cell given only as the kit's plain netlist has no junction areas and
# no wiring, and the logic then draws about half of its switching power. A
# bench that simulates the logic on transistors therefore stops unless every
# kit cell of its netlist is the kit's extracted layout. Returns the cells
# that the netlist uses.
proc bench::extracted_kit_cells {netlist} {
    if {![file readable $netlist]} {
        error "cannot read the netlist $netlist"
    }
    set handle [open $netlist]
    set text [read $handle]
    close $handle

    set used {}
    foreach {line cell} [regexp -all -inline -line {^[xX]\S*\s.*\s(sky130_fd_sc_hd__\w+)\s*$} $text] {
        if {$cell ni $used} {
            lappend used $cell
        }
    }
    if {![llength $used]} {
        error "$netlist instantiates no kit cell"
    }
    set defined [lmap {line cell} [regexp -all -inline -line -nocase {^\.subckt\s+(sky130_fd_sc_hd__\w+)\s} $text] {set cell}]
    set extracted [lmap {line cell} [regexp -all -inline -line {^\* (sky130_fd_sc_hd__\w+), extracted by Magic$} $text] {set cell}]
    set undefined [lmap cell $used {expr {$cell in $defined ? [continue] : $cell}}]
    if {[llength $undefined]} {
        error "$netlist has no subcircuit for [join [lsort $undefined] {, }]"
    }
    set plain [lmap cell $used {expr {$cell in $extracted ? [continue] : $cell}}]
    if {[llength $plain]} {
        error "[join [lsort $plain] {, }] come as the kit's plain netlist, not its extracted layout\
            (name them in the configuration with parasitics = \"c\" and in this bench's cells)"
    }
    return [lsort $used]
}
