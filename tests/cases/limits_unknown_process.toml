# A corner whose process has no section in the corner library
kit = "ihp-sg13g2"

[[corner]]
name    = "xx"
process = "xx"
vdd     = 1.2
temp    = 27
