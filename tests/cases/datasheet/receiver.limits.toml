# ============================================================================
#  receiver.limits.toml    Corners and rows of the datasheet table tests
# ============================================================================
kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.71
temp    = -20

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.89
temp    = 85

[[spec]]
name   = "gain"
figure = "gain.gain_db"
min    = 10
unit   = "dB"
about  = "gain at 100 MHz"

[[spec]]
name   = "delay"
figure = "gain.delay_ns"
max    = 5
unit   = "ns"
about  = "delay from input to output"

[[spec]]
name    = "delay_mismatch"
figure  = "gain.delay_ns"
max     = 5
unit    = "ns"
samples = 3
about   = "the same over a fixed-seed mismatch run"

[[spec]]
name    = "gain_stretch"
figure  = "gain.gain_db"
min     = 20
unit    = "dB"
stretch = true
