# A specification table that is not TOML
kit = "ihp-sg13g2"
[[corner]
name = "tt"
