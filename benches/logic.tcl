set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib bench.tcl]
source [file join $root benches lib logic.tcl]

set folder [file normalize [bench::setting dir]]
set rtl {rtl/clock_gate.sv rtl/fine_decoder.sv rtl/conversion.sv}
set offsets {-0.5 0 0.5}
set seed 1
set run_limit_s 300
set cpu 0.0

# TOOLS AND SOURCES
foreach tool {iverilog vvp timeout bash} {
    if {[auto_execok $tool] eq ""} {
        error "$tool is not on PATH"
    }
}
foreach file [concat $rtl model/alkeda_model_pkg.sv benches/conversion_bench.svh benches/logic_tb.sv benches/logic_reset_tb.sv] {
    if {![file readable [file join $root $file]]} {
        error "cannot read $file"
    }
}

# Runs a command in the project's root and returns its exit status and
# output, adding its processor time to cpu.
proc timed {command} {
    global root cpu folder
    set pipe [open "|bash -c {cd '$root' && $command > '$folder/output.txt' 2>&1; status=\$?; times; exit \$status}" r]
    set times [read $pipe]
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set lines [split $times \n]
    if {[llength $lines] < 2 ||
        ![regexp {(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s} [lindex $lines 1] -> um us sm ss]} {
        error "no processor time for: $command"
    }
    set cpu [expr {$cpu + 60 * $um + $us + 60 * $sm + $ss}]
    set handle [open $folder/output.txt]
    set output [read $handle]
    close $handle
    return [list $status $output]
}

proc compile {top sources image} {
    file delete -force $image
    lassign [timed "iverilog -g2012 -Wall -I benches -s $top -o '$image' [join $sources]"] status output
    if {$status != 0 || ![file exists $image]} {
        puts [string trimright $output]
        error "iverilog could not compile $top"
    }
    if {[string trim $output] ne ""} {
        puts [string trimright $output]
    }
}

proc simulate {image arguments label} {
    global run_limit_s
    lassign [timed "timeout $run_limit_s vvp -n '$image' $arguments"] status output
    if {$status == 124} {
        error "$label did not end within $run_limit_s s"
    }
    if {$status != 0} {
        puts [string range $output end-2000 end]
        error "$label exited with status $status"
    }
    return $output
}

# MODEL BENCH
set image [file join $folder logic_tb.vvp]
compile logic_tb [concat model/alkeda_model_pkg.sv benches/logic_tb.sv $rtl] $image
set failures 0
foreach offset $offsets {
    set label "logic bench at a clock offset of $offset ns"
    set output [simulate $image "+offset=$offset +seed=$seed" $label]
    incr failures [logic::failed_frames $output $label]
}

# RESET TEST
set image [file join $folder logic_reset_tb.vvp]
compile logic_reset_tb [concat benches/logic_reset_tb.sv $rtl] $image
set unknown [logic::unknown_outputs [simulate $image "" "reset test"]]

bench::print failures $failures
bench::print unknown_outputs $unknown
bench::print cpu_s $cpu
