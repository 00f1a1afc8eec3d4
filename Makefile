CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl synth layout layout_png bank_png model plots linearity_long test signoff crossings flow clean

all: rtl synth layout model

rtl: build/rtl/conversion_cosim.vvp

build/rtl/conversion_cosim.vvp: benches/conversion_cosim.sv $(wildcard rtl/*.sv)
	tclsh scripts/build_rtl.tcl

# The model's code-density run, and its codes for a list of events. An old
# binary is removed first, so that a failed build never leaves one behind.
MODEL_PACKAGES := model/alkeda_model_pkg.sv model/params_file_pkg.sv
VERILATOR_MODEL := verilator --binary --quiet --build-jobs 1 -O3 \
    -MAKEFLAGS "OPT_FAST=-O3 OPT_SLOW=-O3 OPT_GLOBAL=-O3"

model: build/model/code_density build/model/event_codes

build/model/%: $(MODEL_PACKAGES) model/%.sv
	rm -rf $@ build/model/$*.obj
	mkdir -p build/model
	$(VERILATOR_MODEL) --Mdir build/model/$*.obj -o ../$* --top-module $* $^

MAGIC_BATCH := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/dll_core.mag build/layout/sa_latch.mag build/layout/sampler_bank.mag

build/layout/dll_core.mag: scripts/draw_dll_core.tcl scripts/draw_lib.tcl
	$(MAGIC_BATCH) scripts/draw_dll_core.tcl < /dev/null

# The bank takes its column positions from the core's tb pins and its
# latch polarities from the schematic, and writes sa_latch on the way.
build/layout/sa_latch.mag build/layout/sampler_bank.mag &: scripts/draw_sampler_bank.tcl scripts/draw_lib.tcl \
        build/layout/dll_core.mag spice/sampler_bank.spice
	$(MAGIC_BATCH) scripts/draw_sampler_bank.tcl < /dev/null

layout_png: doc/dll_core_layout.png

doc/dll_core_layout.png: build/layout/dll_core.mag scripts/plot_layout.py
	signoff extract signoff/dll_core.toml dll_core
	$(PYTHON_EXE) scripts/plot_layout.py build/extracted/dll_core.gds $@

# The core with two banks stacked on its tb edge, as the channel has them.
bank_png: doc/bank_stack_layout.png

doc/bank_stack_layout.png: build/layout/dll_core.mag build/layout/sampler_bank.mag scripts/stack_layout.py scripts/plot_layout.py
	signoff extract signoff/dll_core.toml dll_core
	signoff extract signoff/sampler_bank.toml sampler_bank
	$(PYTHON_EXE) scripts/stack_layout.py build/extracted/dll_core.gds build/extracted/sampler_bank.gds 2 build/extracted/bank_stack.gds
	$(PYTHON_EXE) scripts/plot_layout.py build/extracted/bank_stack.gds $@ 1100

# The datasheet's curves, from the run folders of a whole sign-off run.
plots:
	tclsh scripts/plot_datasheet.tcl

# The model's code density of the worst mismatch draw at 1,000,000 hits a
# code, and as the reference paper measured it, outside CI. RUNS is the spec
# folder of a run: a whole sign-off run's by default, or a signoff sim --out
# folder's spec.
RUNS := build/signoff/alkeda/spec

linearity_long: build/model/code_density
	tclsh scripts/linearity_long.tcl $(RUNS)

# Fails when the committed spice/conversion.spice is not the fresh netlist.
synth: build/synth/conversion.spice

build/synth/conversion.spice: $(wildcard rtl/*.sv) scripts/synth_conversion.tcl spice/conversion.spice
	tclsh scripts/synth_conversion.tcl

test: all
	tclsh tests/run.tcl

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# The shortest bench of each block at the crossings of the supply,
# temperature and passive ranges, once before the corners are closed, outside
# CI: the front end and start latches at both ends of vddio, and the bias, the
# leakage of every block, the loop (clock buffer, core, filter, control) and
# the stop buffer and logic in the power run, and the sampler bank alone.
# Slow and cold is the ss corner, which CI runs.
CROSSINGS := fast_hot_low_supply,slow_low_rc,fast_high_rc
VDDIO_CROSSINGS := fast_hot_low_supply_vddio_high,slow_cold_vddio_high

crossings: all
	mkdir -p build
	signoff sim benches/crossings.toml front_end bias power_down acquisition power --corner $(CROSSINGS) -j 4 \
	    --out build/crossings > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; \
	signoff sim benches/crossings.toml front_end --corner $(VDDIO_CROSSINGS) -j 2 \
	    --out build/crossings_vddio > build/crossings_vddio.log 2>&1 || status=1; cat build/crossings_vddio.log; \
	signoff sim benches/bank_crossings.toml apertures --corner $(CROSSINGS) -j 2 \
	    --out build/crossings_bank > build/crossings_bank.log 2>&1 || status=1; cat build/crossings_bank.log; exit $$status

# The conversion block through the OpenROAD flow, which also writes the
# routed delays for the channel bench again.
flow:
	tclsh scripts/flow_conversion.tcl --update build/flow

clean:
	rm -rf build
