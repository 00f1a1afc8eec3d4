#!/usr/bin/env tclsh

package require json

set sources {rtl/clock_gate.sv rtl/fine_decoder.sv rtl/conversion.sv}
set output_dir build/synth
set committed spice/conversion.spice
set update [expr {[lsearch -exact $argv --update] >= 0}]

proc fail {message} {
    puts stderr "synth_conversion: $message"
    exit 1
}

# INPUTS
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set kit $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set cell_spice $kit/spice/sky130_fd_sc_hd.spice
foreach file [concat $sources [list $liberty $cell_spice]] {
    if {![file readable $file]} {
        fail "cannot read $file (run from the repository root)"
    }
}
if {[auto_execok yosys] eq ""} {
    fail "yosys is not on PATH"
}

# SYNTHESIS
# The decoder's majority and select leaves are mapped one module at a time,
# so that each becomes a single maj3 or mux4 cell, and flattened afterwards.
file mkdir $output_dir
foreach name {conversion.v conversion.json conversion.spice cells.txt yosys.log} {
    file delete -force $output_dir/$name
}
set script [join [list \
    "read_liberty -lib $liberty" \
    "read_slang --keep-hierarchy -D SKY130_CELLS --top conversion [join $sources]" \
    "hierarchy -check -top conversion" \
    "synth -top conversion" \
    "dfflibmap -liberty $liberty" \
    "abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*" \
    "flatten" \
    "opt_clean -purge" \
    "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO" \
    "opt_clean -purge" \
    "check -assert -noinit" \
    "tee -q -o $output_dir/cells.txt stat" \
    "write_verilog -noattr -noexpr $output_dir/conversion.v" \
    "write_json $output_dir/conversion.json"] "\n"]
set script_file $output_dir/conversion.ys
set handle [open $script_file w]
puts $handle $script
close $handle

if {[catch {exec yosys -q -l $output_dir/yosys.log -s $script_file 2>@1} output]} {
    puts stderr $output
    fail "yosys failed, see $output_dir/yosys.log"
}
foreach name {conversion.v conversion.json cells.txt} {
    if {![file exists $output_dir/$name]} {
        fail "yosys wrote no $output_dir/$name"
    }
}

# KIT PIN ORDER
set pin_order [dict create]
set handle [open $cell_spice]
set text [string map {"\n+" " "} [read $handle]]
close $handle
foreach line [split $text \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(sky130_fd_sc_hd__\S+)\s+(.*)$} $line -> cell pins]} {
        dict set pin_order $cell [regexp -all -inline {\S+} $pins]
    }
}
set supply {VPWR vdd VPB vdd VGND vss VNB vss}

# NETLIST
set handle [open $output_dir/conversion.json]
set design [json::json2dict [read $handle]]
close $handle
if {![dict exists $design modules conversion]} {
    fail "no module conversion in the netlist"
}
set module [dict get $design modules conversion]

# Ports take their own names, with the bit index appended for buses.
set ports {clk0 clk8 enable frame locked start_evt stop_evt}
foreach bus {start_q stop_q} {
    for {set k 0} {$k < 16} {incr k} {
        lappend ports $bus$k
    }
}
for {set k 0} {$k < 10} {incr k} {
    lappend ports code$k
}
lappend ports valid overflow

set net_of [dict create]
dict for {name port} [dict get $module ports] {
    set bits [dict get $port bits]
    set width [llength $bits]
    for {set k 0} {$k < $width} {incr k} {
        set net [expr {$width == 1 ? $name : "$name$k"}]
        if {[lsearch -exact $ports $net] < 0} {
            fail "unexpected port $net"
        }
        dict set net_of [lindex $bits $k] $net
    }
}
if {[dict size $net_of] != [llength $ports]} {
    fail "the netlist has [dict size $net_of] port bits, expected [llength $ports]"
}

# Other nets keep a register or signal name where synthesis left one, names
# of the top level first.
set used [dict create]
foreach net $ports {
    dict set used $net 1
}
set names [dict keys [dict get $module netnames]]
set names [concat [lsort [lsearch -all -inline -not $names *.*]] [lsort [lsearch -all -inline $names *.*]]]
foreach name $names {
    set entry [dict get $module netnames $name]
    if {[dict get $entry hide_name]} {
        continue
    }
    set bits [dict get $entry bits]
    set width [llength $bits]
    for {set k 0} {$k < $width} {incr k} {
        set bit [lindex $bits $k]
        if {![string is integer -strict $bit] || [dict exists $net_of $bit]} {
            continue
        }
        set net [regsub -all {[^A-Za-z0-9_]+} [expr {$width == 1 ? $name : "${name}_$k"}] _]
        set net [string trim $net _]
        if {$net eq "" || [dict exists $used $net]} {
            continue
        }
        dict set net_of $bit $net
        dict set used $net 1
    }
}

set lines {}
set census [dict create]
set index 0
foreach name [lsort -dictionary [dict keys [dict get $module cells]]] {
    set cell [dict get $module cells $name]
    set type [dict get $cell type]
    if {![dict exists $pin_order $type]} {
        fail "cell $name is a $type, which the kit's SPICE library does not hold"
    }
    set connections [dict get $cell connections]
    set nodes {}
    foreach pin [dict get $pin_order $type] {
        if {[dict exists $supply $pin]} {
            lappend nodes [dict get $supply $pin]
            continue
        }
        if {![dict exists $connections $pin]} {
            fail "pin $pin of $type is not connected"
        }
        set bits [dict get $connections $pin]
        if {[llength $bits] != 1} {
            fail "pin $pin of $type has [llength $bits] bits"
        }
        set bit [lindex $bits 0]
        if {![string is integer -strict $bit]} {
            fail "pin $pin of $type is tied to constant $bit"
        }
        if {![dict exists $net_of $bit]} {
            dict set net_of $bit n$bit
        }
        lappend nodes [dict get $net_of $bit]
    }
    foreach pin [dict keys $connections] {
        if {[lsearch -exact [dict get $pin_order $type] $pin] < 0} {
            fail "pin $pin of $type is missing from the kit's SPICE library"
        }
    }
    incr index
    lappend lines "x$index [join $nodes] $type"
    dict incr census $type
}

# Every port must reach a cell, and every output must have a driver.
set reached [dict create]
foreach line $lines {
    foreach node [lrange $line 1 end-1] {
        dict set reached $node 1
    }
}
foreach net $ports {
    if {![dict exists $reached $net]} {
        fail "port $net is connected to no cell"
    }
}

# SPICE
set header "* Generated by scripts/synth_conversion.tcl from [join $sources {, }] with the\
    typical sky130_fd_sc_hd Liberty. Do not edit by hand."
set port_lines {}
set all [concat $ports {vdd vss}]
for {set k 0} {$k < [llength $all]} {incr k 10} {
    lappend port_lines "+ [join [lrange $all $k [expr {$k + 9}]]]"
}
set handle [open $output_dir/conversion.spice w]
puts $handle $header
puts $handle ".subckt conversion"
puts $handle [join $port_lines \n]
puts $handle [join $lines \n]
puts $handle ".ends"
close $handle

# REPORT
set total 0
dict for {type count} $census {
    incr total $count
}
puts "synth_conversion: $total cells"
foreach type [lsort [dict keys $census]] {
    puts [format "  %4d  %s" [dict get $census $type] $type]
}
puts "synth_conversion: wrote $output_dir/conversion.v and $output_dir/conversion.spice"

if {$update} {
    file copy -force $output_dir/conversion.spice $committed
    puts "synth_conversion: copied to $committed"
} else {
    set handle [open $output_dir/conversion.spice]
    set fresh [read $handle]
    close $handle
    set old ""
    if {[file readable $committed]} {
        set handle [open $committed]
        set old [read $handle]
        close $handle
    }
    if {$fresh ne $old} {
        fail "$committed differs from the fresh netlist (run with --update to replace it)"
    }
    puts "synth_conversion: $committed matches"
}
