# Datasheet generator test: the core drawn, three benches
include = "tests/cases/datasheet.limits.toml"

[library]
cells = ["khor_core", "khor_bias"]
schematic = "build/xschem/{cell}.spice"

[[cell]]
name = "khor_core"
layout = "build/layout/khor_core.mag"
parasitics = "c"

[[bench]]
name = "lock"
command = "tclsh benches/lock.tcl"
cell = ["khor_core", "khor_bias"]

[[bench]]
name = "duty"
deck = "benches/duty.sp"

[[bench]]
name = "model"
command = "tclsh benches/model.tcl"
