CELLS := ldo_bias ldo_ea ldo_pass ldo_miller ldo_divider
BENCHES := dc stb pfloop step_fast step_slow line noise iq psrr startup startup_late func

CORNER ?= tt
TEMP ?= 27
RANGE ?= fast
VIN ?= 1.80
SEED ?= 0
BENCH ?= $(BENCHES)

.PHONY: all schematics netlist sim unit signoff test compare crossings layout model datasheet clean

all: netlist

schematics:
	for cell in $(CELLS); do tclsh scripts/schematic.tcl cells/$$cell.tcl xschem || exit 1; done

netlist:
	tclsh scripts/netlist.tcl $(CELLS)

sim: netlist
	tclsh scripts/sim.tcl -corner $(CORNER) -temp $(TEMP) -vin $(VIN) -range $(RANGE) -seed $(SEED) $(BENCH)

unit:
	tclsh tests/all.tcl

signoff: netlist
	signoff run signoff/ldo.toml

test: netlist unit signoff
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

compare: netlist
	tclsh scripts/compare.tcl

crossings: netlist
	tclsh scripts/crossings.tcl

layout model datasheet:
	@echo "make $@: not built yet, see signoff/pending"
	@exit 1

clean:
	rm -rf build
