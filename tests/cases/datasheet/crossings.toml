# ============================================================================
#  crossings.toml    Crossing of the datasheet table tests
# ============================================================================
include = "tests/cases/datasheet/bench.toml"

[[corner]]
name    = "ff_hires_cold"
process = "ff"
vdd     = 1.89
temp    = -20

[[spec]]
name   = "gain"
figure = "gain.gain_db"
min    = 10
unit   = "dB"
about  = "gain where resistors and transistors cross"
