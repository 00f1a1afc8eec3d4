CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl synth test signoff clean

all: rtl synth

rtl: build/rtl/conversion_cosim.vvp

build/rtl/conversion_cosim.vvp: benches/conversion_cosim.sv $(wildcard rtl/*.sv)
	tclsh scripts/build_rtl.tcl

# Fails when the committed spice/conversion.spice is not the fresh netlist.
synth: build/synth/conversion.spice

build/synth/conversion.spice: $(wildcard rtl/*.sv) scripts/synth_conversion.tcl spice/conversion.spice
	tclsh scripts/synth_conversion.tcl

test: all
	tclsh tests/run.tcl

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
