CELLS := ldo_bias ldo_ea ldo_pass ldo_miller ldo_divider
DRAWN := ldo_miller ldo_ea ldo_pass ldo_divider ldo_bias
CONFIGS := ldo core
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CORNER ?= tt
TEMP ?= 27
RANGE ?= fast
VIN ?= 1.80
SEED ?= 0
VIEW ?= schematic
BENCH ?= stb step_$(RANGE) line noise
MISMATCH ?= dc
SAMPLES ?= 10

.PHONY: all schematics netlist drawn extracted sim unit signoff test compare crossings outside layout model datasheet clean

all: netlist

# the regular leaves, each typed out by the script beside it; the others are drawn in xschem
schematics:
	for script in xschem/*.tcl; do tclsh $$script || exit 1; done

netlist:
	tclsh scripts/netlist.tcl $(CELLS)

# magic goes on to its prompt after a failed script, hence no input and a check of each leaf
drawn:
	rm -f $(DRAWN:%=build/layout/%.mag)
	for cell in $(DRAWN); do \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl </dev/null || exit 1; \
		test -f build/layout/$$cell.mag || { echo "no layout of $$cell"; exit 1; }; \
	done

# the drawn leaves' netlists: Magic's extraction, then each with its parallel fingers joined, which
# signoff/ldo.toml and make sim VIEW=extracted simulate
extracted: netlist drawn
	signoff extract signoff/core.toml
	tclsh scripts/fingers.tcl $(DRAWN)

# the drawn configuration, then the whole regulator with the drawn leaves extracted
layout: extracted
	signoff run signoff/core.toml
	signoff run signoff/ldo.toml

sim: netlist
	tclsh scripts/sim.tcl -corner $(CORNER) -temp $(TEMP) -vin $(VIN) -range $(RANGE) -seed $(SEED) -view $(VIEW) \
		-mismatch $(MISMATCH) -samples $(SAMPLES) $(BENCH)

unit:
	tclsh tests/all.tcl

# every configuration runs, and any failure fails the target
signoff: extracted
	status=0; for config in $(CONFIGS); do signoff run signoff/$$config.toml || status=1; done; exit $$status

test: netlist unit signoff
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

compare: netlist
	tclsh scripts/compare.tcl

crossings: netlist
	tclsh scripts/crossings.tcl

# behavioural model at a locked corner (CORNER=tt ss_cold ss_hot ff_cold) with the drawn leaves extracted
model: extracted
	tclsh scripts/model.tcl -corner $(CORNER)

# reads the last sign-off reports, so after make test; doc/outside.csv comes from make outside
datasheet: extracted
	$(MAKE) model CORNER=tt
	tclsh scripts/datasheet.tcl

# cases outside the specification, once at tt on the extracted core; writes doc/outside.csv
outside: extracted
	tclsh scripts/outside.tcl

clean:
	rm -rf build
