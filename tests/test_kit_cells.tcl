set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root benches lib bench.tcl]

set logic {.subckt conversion a b y vdd vss
x1 a vss vss vdd vdd n1 sky130_fd_sc_hd__clkinv_1
x2 n1 b vss vss vdd vdd y sky130_fd_sc_hd__nand2_1
x3 y vss vss vdd vdd n2 sky130_fd_sc_hd__clkinv_1
.ends}

set inverter_extracted {* sky130_fd_sc_hd__clkinv_1, extracted by Magic
.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
Cw0 Y VGND 1e-16
.ends}

set nand_extracted {* sky130_fd_sc_hd__nand2_1, extracted by Magic
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A n VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15
.ends}

set nand_plain {.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A n VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends}

# Two cells, one used twice, both extracted.
set path [netlist "* cells\n$inverter_extracted\n$nand_extracted\n$logic"]
check "every kit cell extracted" {bench::extracted_kit_cells $path} \
    {sky130_fd_sc_hd__clkinv_1 sky130_fd_sc_hd__nand2_1}
file delete $path

# The same netlist with the nand2 as the kit's plain netlist.
set path [netlist "* cells\n$inverter_extracted\n$nand_plain\n$logic"]
fails "one plain kit cell" {bench::extracted_kit_cells $path} "sky130_fd_sc_hd__nand2_1 come as the kit's plain netlist*"
file delete $path

# An extraction note with its subcircuit cut off.
set path [netlist "* cells\n$inverter_extracted\n* sky130_fd_sc_hd__nand2_1, extracted by Magic\n$logic"]
fails "extracted cell without its subcircuit" {bench::extracted_kit_cells $path} "*no subcircuit for sky130_fd_sc_hd__nand2_1"
file delete $path

set path [netlist "* cells\n.subckt other a b\nr1 a b 1k\n.ends"]
fails "no kit cell at all" {bench::extracted_kit_cells $path} "*instantiates no kit cell"
file delete $path

fails "missing netlist" {bench::extracted_kit_cells [file join [pwd] no_such_netlist.spice]} "cannot read the netlist*"

puts "$harness::passed passed, $harness::failed failed"
exit [expr {$harness::failed > 0}]
