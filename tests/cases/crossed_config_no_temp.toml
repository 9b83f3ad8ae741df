kind = "models"

[[corner]]
name    = "hot"
process = "ss"
vdd     = 1.08

[[bench]]
name = "te"
