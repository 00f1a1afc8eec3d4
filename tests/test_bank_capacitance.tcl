set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
set harness::tolerance 1e-21
source [file join $root benches lib bench.tcl]
source [file join $root benches lib capacitance.tcl]
source [file join $root benches lib lock_search.tcl]

# A fresh read of the bank wiring from the given netlist.
proc wiring {path} {
    unset -nocomplain lock_search::wiring
    set ::env(SIGNOFF_NETLIST) $path
    return [lock_search::bank_wiring]
}

set nets [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} {string cat tb $k}]

# NETS OF ONE SUBCIRCUIT
# In the extracted bank tb k has (1 + 0.1 k) fF to ground; tb7 and tb8
# share 0.3 fF in two capacitors and tb16 has 0.05 fF more to a latch's
# inner node.
lassign [capacitance::nets [case bank_extracted.spice] sampler_bank $nets] drawn bank
check "extracted bank is drawn" {set drawn} 1 0
check "bank tb0, ground only" {lindex $bank 0} 1.0e-15
check "bank tb7, coupling to tb8" {lindex $bank 7} 2.0e-15
check "bank tb8, coupling to tb7" {lindex $bank 8} 2.1e-15
check "bank tb16, coupling to an inner node" {lindex $bank 16} 2.65e-15
check "bank spread" {capacitance::spread $bank} 1.65e-15
lassign [capacitance::nets [case bank_schematic.spice] sampler_bank $nets] drawn schematic
check "schematic bank is not drawn" {set drawn} 0 0
check "schematic bank reads zero" {tcl::mathfunc::max {*}$schematic} 0.0 0
check "schematic bank has every net" {llength $schematic} 17 0
fails "extracted bank without tb5" {capacitance::nets [case bank_missing_net.spice] sampler_bank $nets} "*net tb5*"
fails "garbled bank capacitor" {capacitance::nets [case bank_garbled.spice] sampler_bank $nets} "*not a capacitance*"
fails "netlist without a bank" {capacitance::nets [case bank_absent.spice] sampler_bank $nets} "*no subcircuit sampler_bank*"

# BETWEEN NETS
set between [capacitance::between [case bank_extracted.spice] sampler_bank $nets]
check "one pair of tb nets coupled" {llength $between} 1 0
check "pair in the order of the names" {expr {[lrange [lindex $between 0] 0 1] eq {tb7 tb8}}} 1 0
check "both capacitors of the pair" {lindex $between 0 2} 0.3e-15
check "pair in the other order of names" {
    lindex [capacitance::between [case bank_extracted.spice] sampler_bank {tb8 tb7}] 0 2
} 0.3e-15
check "nets outside the names are left out" {
    llength [capacitance::between [case bank_extracted.spice] sampler_bank {tb16 tb0}]
} 0 0
check "schematic bank couples nothing" {llength [capacitance::between [case bank_schematic.spice] sampler_bank $nets]} 0 0
fails "between without a bank" {capacitance::between [case bank_absent.spice] sampler_bank $nets} "*no subcircuit*"

# WHOLE NET
# The core has 10 fF on tb0 to tb15 and 10.3 fF on tb16, and two banks
# stack on it.
lassign [capacitance::nets [case bank_extracted.spice] dll_core $nets] drawn core
set whole [capacitance::stacked $core $bank 2]
check "whole tb0" {lindex $whole 0} 12.0e-15
check "whole tb16" {lindex $whole 16} 15.6e-15
check "whole spread" {capacitance::spread $whole} 3.6e-15
check "one bank stacked" {lindex [capacitance::stacked $core $bank 1] 16} 12.95e-15
fails "stack of unequal lists" {capacitance::stacked $core [lrange $bank 0 15] 2} "*17 core nets against 16*"
fails "stack of no bank" {capacitance::stacked $core $bank 0} "*at least one bank*"

# BANK WIRING
# Both banks' wiring: twice one bank's, with the coupling between tb nets
# kept between them and taken from each net's share to ground.
check "ground on tb0 is two banks" {lindex [dict get [wiring [case bank_extracted.spice]] ground] 0} 2.0e-15
check "ground on tb16 keeps an inner node" {lindex [dict get [wiring [case bank_extracted.spice]] ground] 16} 5.3e-15
check "ground on tb7 less its coupling" {lindex [dict get [wiring [case bank_extracted.spice]] ground] 7} 3.4e-15
check "ground on tb8 less its coupling" {lindex [dict get [wiring [case bank_extracted.spice]] ground] 8} 3.6e-15
check "coupling of two banks" {lindex [dict get [wiring [case bank_extracted.spice]] between] 0 2} 0.6e-15
check "wiring of a schematic bank" {tcl::mathfunc::max {*}[dict get [wiring [case bank_schematic.spice]] ground]} 0.0 0
check "schematic bank, no coupling" {llength [dict get [wiring [case bank_schematic.spice]] between]} 0 0
fails "wiring without a bank" {wiring [case bank_absent.spice]} "*no subcircuit sampler_bank*"
fails "wiring with a garbled bank" {wiring [case bank_garbled.spice]} "*not a capacitance*"
fails "wiring with a bank short of a net" {wiring [case bank_missing_net.spice]} "*net tb5*"
fails "wiring from a missing netlist" {wiring /nonexistent/netlist.spice} "*missing*"

# TAP LOADS
# The input stage carries the wiring as one capacitor on each tb net, and
# four nominal dummy inputs on tb16.
wiring [case bank_extracted.spice]
set text [lock_search::tap_loads input_stage]
check "input stage, tb7 wiring to ground" {
    regexp -line {^cbank_tb7 tb7 0 (\S+)f$} $text -> value
    expr {$value * 1e-15}
} 3.4e-15
check "input stage, tb7 to tb8" {
    regexp -line {^cbank_tb7_tb8 tb7 tb8 (\S+)f$} $text -> value
    expr {$value * 1e-15}
} 0.6e-15
check "input stage, latch inputs" {regexp -all -line { latch_load$} $text} 32 0
check "input stage, dummies on tb16" {regexp -all -line {^\S+ 0 tb16 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 } $text} 4 0
check "unwired input stage has no wiring" {regexp -all -line {^cbank_} [lock_search::tap_loads input_stage_unwired]} 0 0
check "banks on their clocks" {
    regexp -all -line {^x(start|stop) clk_(start|stop) tb0 .* tb16 (start|stop)_q0 .* vdd 0 sampler_bank$} \
        [lock_search::tap_loads banks {clk_start clk_stop}]
} 2 0
fails "unknown tap load" {lock_search::tap_loads sa_latch} "*must be banks*"
