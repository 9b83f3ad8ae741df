# ---------------------------------------------------------------------------
# crossed_config.toml  two corners and two benches for the record test
# ---------------------------------------------------------------------------
kind = "models"

[models]
no_liberty = "test"

[[corner]]
name    = "hot"
process = "ss"
vdd     = 1.08
temp    = 85

[[corner]]
name    = "cold"
process = "ff"
vdd     = 1.32
temp    = 0
res     = "bcs"
cap     = "wcs"

[[bench]]
name = "conveyor_dc"
deck = "benches/conveyor_dc.sp"

[[bench]]
name = "seq_gates"
deck = "benches/seq_gates.sp"

[[bench]]
name = "core_dc"
deck = "benches/core_dc.sp"
