#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] harness.tcl]

set sources {rtl/clock_gate.sv rtl/fine_decoder.sv rtl/conversion.sv}
set bench tests/rtl/conversion_tb.sv
set include benches/conversion_bench.svh
set image build/rtl/conversion_tb.vvp
set defines {}

# With --netlist the same bench runs on the synthesised netlist, on the kit's
# functional cell models. The decoder probe still uses the RTL decoder.
if {[lsearch -exact $argv --netlist] >= 0} {
    if {![info exists env(PDK_ROOT)]} {
        puts "not ok - PDK_ROOT is set"
        puts "0 passed, 1 failed"
        exit 1
    }
    set models $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    set sources [list build/synth/conversion.v rtl/fine_decoder.sv $models/primitives.v $models/sky130_fd_sc_hd.v]
    set image build/rtl/conversion_netlist_tb.vvp
    set defines {-DGATE_LEVEL -DFUNCTIONAL -DUNIT_DELAY=}
    set harness::prefix "netlist: "
}
set offsets {-0.5 0 0.5}
set run_limit_s 600

proc finish {} {
    puts "$harness::passed passed, $harness::failed failed"
    exit [expr {$harness::failed == 0 && $harness::passed > 0 ? 0 : 1}]
}

proc comment {text} {
    foreach line [split [string trimright $text] \n] {
        puts "# $line"
    }
}

# TOOLS AND FILES
foreach tool {iverilog vvp timeout} {
    if {[auto_execok $tool] eq ""} {
        report 0 "$tool is on PATH"
        finish
    }
}
foreach file [concat $sources [list $bench $include]] {
    if {![file readable $file]} {
        report 0 "$file is readable (run from the repository root, after synthesis for --netlist)"
        finish
    }
}

# COMPILE
file mkdir [file dirname $image]
file delete -force $image
if {[catch {exec iverilog -g2012 -Wall {*}$defines -I [file dirname $include] -s conversion_tb -o $image $bench {*}$sources 2>@1} output]} {
    comment $output
    report 0 "testbench compiles"
    finish
}
if {$output ne ""} {
    comment $output
}

# RUN AT EACH CLOCK OFFSET
# The decoder case does not depend on the offset, so it runs once.
set first 1
foreach offset $offsets {
    set arguments [list +offset=$offset]
    if {$first} {
        lappend arguments +decoder
        set first 0
    }
    set crashed [catch {exec timeout $run_limit_s vvp -n $image {*}$arguments 2>@1} output options]
    set status 0
    if {$crashed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status -1
        }
    }

    set cases 0
    set announced -1
    set strange {}
    foreach line [split $output \n] {
        if {[regexp {^(not )?ok - (.*)$} $line -> negative name]} {
            report [expr {$negative eq ""}] $name
            incr cases
        } elseif {[regexp {^# finished (\d+) cases, (\d+) failed$} $line -> announced]} {
            puts $line
        } elseif {[string match "#*" $line]} {
            puts $line
        } elseif {[regexp {: \$finish called at \d+} $line] || $line eq ""} {
            continue
        } else {
            lappend strange $line
        }
    }

    set label "simulation at offset $offset ns"
    if {$status == 124} {
        report 0 "$label ends within $run_limit_s s"
    } elseif {$status != 0} {
        comment [string range $output end-2000 end]
        report 0 "$label exits normally (status $status)"
    } elseif {$announced < 0 || $announced != $cases} {
        report 0 "$label runs to its end ($cases cases reported, end line [expr {$announced < 0 ? "missing" : "says $announced"}])"
    } elseif {[llength $strange] > 0} {
        comment [join [lrange $strange 0 9] \n]
        report 0 "$label prints only case lines ([llength $strange] other lines)"
    }
}

finish
