set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {[catch {exec tclsh tests/test_conversion_rtl.tcl --netlist 2>@1} output]} {
    puts $output
    exit 1
}
puts $output
