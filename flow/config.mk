export DESIGN_NAME = conversion
export PLATFORM = sky130hd

export VERILOG_FILES = $(ALKEDA_ROOT)/rtl/clock_gate.sv $(ALKEDA_ROOT)/rtl/fine_decoder.sv $(ALKEDA_ROOT)/rtl/conversion.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES = -D SKY130_CELLS
export SDC_FILE = $(ALKEDA_ROOT)/flow/constraint.sdc

# SLOW AND FAST CORNERS
# The kit's views that enclose the channel's supply and temperature range
# (1.7 to 1.9 V, -20 to 85 C), as it has none at 1.7 V: slow devices at
# 1.60 V and fast devices at 1.95 V, both at -40 C, which is the slower end
# at 1.60 V and the faster one at 1.95 V.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND REPAIR
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Hold repair on the event inputs builds their delay from plain buffers, in
# steps of about 60 ps at the fast corner, so that the event paths end close
# to the clock tree's delay.
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate* sky130_fd_sc_hd__clkdlybuf* sky130_fd_sc_hd__dlymetal*

# The platform maps every adder and comparator to a ripple of its half and
# full adder cells, which is too slow for the count and borrow paths at the
# slow corner. Without the map, ABC builds them from gates.
export ADDER_MAP_FILE =
