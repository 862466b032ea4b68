# A specification table with rows but no corners
kit = "ihp-sg13g2"

[[spec]]
name   = "idd"
figure = "op.idd_ma"
max    = 5
