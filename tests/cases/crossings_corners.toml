include = "tests/cases/crossings_limits.toml"

[[corner]]
name = "cross_a"
process = "ss"
vdd = 1.71
temp = -40   # cold
res = "high"
cap = "high"

[[bench]]
name = "pump"
command = "tclsh bench/pump.tcl"

[[corner]]
name = "cross_b"
process = "ff"
vdd = 1.71
temp = 125
