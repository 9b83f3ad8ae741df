kind = "models"

[[corner]]
name    = "hot"
process = ss
vdd     = 1.08
temp    = 85

[[bench]]
name = "te"
