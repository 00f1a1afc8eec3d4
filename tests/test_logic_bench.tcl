set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
cd $root
source benches/lib/logic.tcl

# The parsers pass the bench's lines on, which would bury the test lines.
proc quiet {script} {
    rename ::puts ::logic_puts
    proc ::puts {args} {}
    set status [catch {uplevel 1 $script} result]
    rename ::puts {}
    rename ::logic_puts ::puts
    return -code $status $result
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# MODEL BENCH OUTPUT
set good [read_file tests/cases/logic_bench_output.txt]
set lines [split [string trimright $good \n] \n]
check "failed frames from the end line" {quiet {logic::failed_frames $good run}} 3
fails "a run without its end line fails" \
    {quiet {logic::failed_frames [join [lrange $lines 0 end-2] \n] run}} "*no end line*"
fails "a stray line fails" \
    {quiet {logic::failed_frames [join [linsert $lines 2 "ERROR: vvp crashed"] \n] run}} "*neither a case nor a comment*"
fails "a case count unlike the end line fails" \
    {quiet {logic::failed_frames [join [lreplace $lines 5 5] \n] run}} "*2 cases and its end line 3*"
fails "an empty run fails" {quiet {logic::failed_frames "" run}} "*no end line*"

# RESET TEST OUTPUT
check "unknown output count" {quiet {logic::unknown_outputs "# frame\n# 7999 output samples, 12 unknown output bits\n"}} 12
fails "a reset test without its count fails" {quiet {logic::unknown_outputs "# frame\n"}} "*no count*"
fails "a reset test without samples fails" \
    {quiet {logic::unknown_outputs "# 0 output samples, 0 unknown output bits"}} "*no samples*"

# KNOWN ANSWERS IN SIMULATION
# The benches run on the RTL and on copies with a known slip. Output
# registers without their reset stay unknown until the first frame, and a
# late marker for fine codes 12 to 15 moves by 16 exactly the codes with one
# event, not both, in those codes.
set folder build/test_logic
file delete -force $folder
file mkdir $folder
set rtl {rtl/clock_gate.sv rtl/fine_decoder.sv rtl/conversion.sv}
set source [read_file rtl/conversion.sv]

proc variant {name from to} {
    global folder source
    if {[string first $from $source] < 0} {
        error "rtl/conversion.sv no longer holds the line that the variant changes"
    }
    set handle [open $folder/$name.sv w]
    puts -nonewline $handle [string map [list $from $to] $source]
    close $handle
    return $folder/$name.sv
}

proc simulate {top sources arguments} {
    global folder
    exec iverilog -g2012 -I benches -s $top -o $folder/$top.vvp {*}$sources 2>@1
    return [exec vvp -n $folder/$top.vvp {*}$arguments 2>@1]
}

set unreset [variant unreset "if (!enable) begin\n      code     <= '0;" "if (1'b0) begin\n      code     <= '0;"]
set late [variant late "2'd3:    return seen8\[0\];" "2'd3:    return seen8\[1\];"]
set bench [list model/alkeda_model_pkg.sv benches/logic_tb.sv]

check "no unknown output from the RTL" \
    {quiet {logic::unknown_outputs [simulate logic_reset_tb [concat benches/logic_reset_tb.sv $rtl] {}]}} 0
if {[info exists env(PDK_ROOT)] && [file readable build/synth/conversion.v]} {
    set models $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    set netlist [list build/synth/conversion.v rtl/fine_decoder.sv $models/primitives.v $models/sky130_fd_sc_hd.v]
    check "no unknown output from the synthesised netlist" \
        {quiet {logic::unknown_outputs [simulate logic_reset_tb [concat -DFUNCTIONAL -DUNIT_DELAY= benches/logic_reset_tb.sv $netlist] {}]}} 0
} else {
    puts "not ok - no unknown output from the synthesised netlist (needs PDK_ROOT and build/synth/conversion.v from make synth)"
}
if {[catch {quiet {logic::unknown_outputs [simulate logic_reset_tb [concat benches/logic_reset_tb.sv [lrange $rtl 0 1] $unreset] {}]}} count]} {
    puts "not ok - unknown outputs counted without the output reset (error: $count)"
} else {
    puts "[expr {$count > 0 ? "ok" : "not ok"}] - unknown outputs counted without the output reset ($count)"
}

check "no failed frame on the RTL" \
    {quiet {logic::failed_frames [simulate logic_tb [concat $bench $rtl] {+offset=0 +frames=300}] rtl}} 0
if {[catch {simulate logic_tb [concat $bench [lrange $rtl 0 1] $late] {+offset=0 +frames=300}} output]} {
    puts "not ok - late marker for fine codes 12 to 15 (error: $output)"
} else {
    set failed [quiet {logic::failed_frames $output late}]
    set wrong {}
    foreach line [split $output \n] {
        if {[regexp {\(fine (\d+), (\d+)\).*valid 1 overflow 0 code (\d+), expected valid 1 overflow 0 code (\d+)$} $line -> start stop got want]} {
            set late_events [expr {($start >= 12) + ($stop >= 12)}]
            set shift [expr {$start >= 12 ? -16 : 16}]
            if {$late_events != 1 || $got - $want != $shift} {
                lappend wrong $line
            }
        } elseif {[regexp {\(fine (\d+), (\d+)\)} $line -> start stop] && ($start >= 12) + ($stop >= 12) != 1} {
            lappend wrong $line
        }
    }
    if {$failed > 0 && [llength $wrong] == 0} {
        puts "ok - late marker for fine codes 12 to 15 fails $failed frames, each by 16 with one late event"
    } else {
        puts "not ok - late marker for fine codes 12 to 15 ($failed failed frames, [llength $wrong] unlike the slip)"
        foreach line [lrange $wrong 0 4] {
            puts "# $line"
        }
    }
}
