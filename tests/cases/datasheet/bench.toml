# ============================================================================
#  bench.toml    Bench and drawn cell of the datasheet table tests
# ============================================================================
[[cell]]
name      = "core"
extracted = "build/extracted/core.spice"

[[bench]]
name = "gain"
deck = "tests/cases/datasheet/gain.sp"
