# A case named in tests/known_misses is reported as a listed miss and does
# not fail the run.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set misses {}
if {[file exists tests/known_misses]} {
    set handle [open tests/known_misses]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne {} && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $handle
}

set passed 0
set failed 0
set listed 0
foreach script [lsort [glob -nocomplain tests/test_*.tcl]] {
    set name [file rootname [file tail $script]]
    set status [catch {exec tclsh $script 2>@1} output options]
    set cases 0
    foreach line [split $output \n] {
        if {[regexp {^ok - (.*)$} $line -> case]} {
            incr passed
            incr cases
        } elseif {[regexp {^not ok - (.*)$} $line -> case]} {
            incr cases
            if {$case in $misses} {
                incr listed
                puts "listed miss: $name: $case"
            } else {
                incr failed
                puts "FAILED: $name: $case"
            }
        }
    }
    if {$status && !$cases} {
        incr failed
        puts "FAILED: $name did not run:"
        puts [join [lrange [split $output \n] end-10 end] \n]
    } elseif {$status && [regexp {child process exited abnormally|child killed} [dict get $options -errorinfo]] && ![regexp -line {^not ok - } $output]} {
        incr failed
        puts "FAILED: $name exited with an error after its cases:"
        puts [join [lrange [split $output \n] end-10 end] \n]
    }
    puts "$name: $cases cases"
}
if {$listed} {
    puts "$listed listed misses (tests/known_misses)"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
