set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
set harness::tolerance 1e-21
source [file join $root benches lib capacitance.tcl]

# VALUES
check "plain number" {capacitance::value 2.5e-15} 2.5e-15
check "femtofarad suffix" {capacitance::value 3.1f} 3.1e-15
check "picofarad suffix with unit" {capacitance::value 0.2pF} 0.2e-12
fails "garbled value" {capacitance::value 1.2x} "*not a capacitance*"

# WHOLE NET
# tap0 has 2 fF to ground and 0.5 fF to tap1; tap1 has 0.5 fF to tap0 and
# 1 fF to ground; a second subcircuit's capacitor must not count.
set path [netlist "* test
.subckt other a b
C9 tap0 0 100f
.ends
.subckt dll_core tap0 tap1 vss
C0 tap0 vss 2f
Cw1 tap0 tap1 5e-16
C2 vss tap1
+ 1f
X1 tap0 tap1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends"]
set totals [capacitance::read $path dll_core]
check "ground and coupling on tap0" {capacitance::of $totals tap0} 2.5e-15
check "continued line on tap1" {capacitance::of $totals tap1} 1.5e-15
fails "net with no capacitor" {capacitance::of $totals tap7} "*no capacitance*"
fails "missing subcircuit" {capacitance::read $path dll_top} "*no subcircuit*"
file delete $path
set path [netlist ".subckt dll_core a b
C0 a b
.ends"]
fails "capacitor with no value" {capacitance::read $path dll_core} "*no value*"
file delete $path
set path [netlist ".subckt dll_core a b
C0 a b 1..2f
.ends"]
fails "capacitor with a garbled value" {capacitance::read $path dll_core} "*not a capacitance*"
file delete $path
fails "missing netlist" {capacitance::read /nonexistent/netlist.spice dll_core} "*missing*"

# SPREAD
check "spread, larger first" {capacitance::spread {6.2e-15 6.0e-15 6.1e-15}} 0.2e-15
check "spread, smaller first" {capacitance::spread {6.0e-15 6.2e-15 6.1e-15}} 0.2e-15
fails "spread of nothing" {capacitance::spread {}} "*no values*"
