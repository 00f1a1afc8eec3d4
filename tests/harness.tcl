namespace eval harness {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable passed 0
    variable failed 0

    # Goes before every case name, for a test that runs again on another
    # form of the design.
    variable prefix {}

    # Default tolerance of check. Empty compares the result as a string.
    variable tolerance {}
}

proc report {good name {detail {}}} {
    if {$good} {
        incr harness::passed
        puts "ok - $harness::prefix$name"
    } else {
        incr harness::failed
        puts "not ok - $harness::prefix$name[expr {$detail eq {} ? {} : " ($detail)"}]"
    }
}

# A number in the expected list matches within the tolerance, and any other
# word only as the same string.
proc harness::matches {result expected tolerance} {
    if {$tolerance eq {}} {
        return [expr {$result eq $expected}]
    }
    if {[catch {llength $result} count] || $count != [llength $expected]} {
        return 0
    }
    foreach a $result b $expected {
        if {[string is double -strict $b]} {
            if {![string is double -strict $a] || abs($a - $b) > $tolerance} {
                return 0
            }
        } elseif {$a ne $b} {
            return 0
        }
    }
    return 1
}

proc check {name script expected {tolerance {}}} {
    if {$tolerance eq {}} {
        set tolerance $harness::tolerance
    }
    if {[catch {uplevel 1 $script} result]} {
        report 0 $name "error: $result"
    } else {
        report [harness::matches $result $expected $tolerance] $name "got $result, want $expected"
    }
}

proc fails {name script pattern} {
    if {[catch {uplevel 1 $script} result]} {
        report [string match $pattern $result] $name "wrong error: $result"
    } else {
        report 0 $name "no error, returned $result"
    }
}

# An input file of the tests
proc case {name} {
    return [file join $harness::root tests cases $name]
}

# A netlist written for one test run, in the folder it runs from
proc netlist {text} {
    set path [file join [pwd] [file rootname [file tail $::argv0]]_[pid].spice]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}
