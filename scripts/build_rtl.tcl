#!/usr/bin/env tclsh

set sources {benches/conversion_cosim.sv rtl/clock_gate.sv rtl/fine_decoder.sv rtl/conversion.sv}
set image build/rtl/conversion_cosim.vvp

proc fail {message} {
    puts stderr "build_rtl: $message"
    exit 1
}

if {[auto_execok iverilog] eq ""} {
    fail "iverilog is not on PATH"
}
foreach file $sources {
    if {![file readable $file]} {
        fail "cannot read $file (run from the repository root)"
    }
}

# A stale image must never survive a failed compile.
file mkdir [file dirname $image]
file delete -force $image

if {[catch {exec iverilog -g2012 -Wall -s conversion_cosim -o $image {*}$sources 2>@1} output]} {
    puts stderr $output
    fail "iverilog failed"
}
if {$output ne ""} {
    puts $output
}
if {![file exists $image]} {
    fail "iverilog wrote no $image"
}
puts "build_rtl: wrote $image"
