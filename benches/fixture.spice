* cells and bench sources of the whole-circuit benches

.include $ROOT/build/netlist/ldo_bias.spice
.include $ROOT/build/netlist/ldo_ea.spice
.include $ROOT/build/netlist/ldo_pass.spice
.include $ROOT/build/netlist/ldo_miller.spice
.include $ROOT/build/netlist/ldo_divider.spice
.include $ROOT/spice/ldo_loop.spice
.include $ROOT/spice/ldo.spice

.include $ROOT/benches/sources.spice
