# ============================================================================
#  receiver.toml    Configuration of the datasheet table tests
# ============================================================================
include = ["tests/cases/datasheet/receiver.limits.toml"]

[library]
cells     = ["core", "loop"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name      = "core"
layout    = "build/layout/core.gds"
extracted = "build/extracted/core.spice"

[[bench]]
name = "gain"
deck = "tests/cases/datasheet/gain.sp"

[[spec]]
name   = "error"
figure = "model.error_pct"
max    = 10
unit   = "%"
about  = "model error against the transistors"
