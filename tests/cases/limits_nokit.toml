# A specification table that names a kit which is not installed
kit = "nokit"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27
