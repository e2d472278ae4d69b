include = "signoff/kavra.limits.toml"

[[spec]]
name = "testmode_count"
figure = "testmode.count_error_cycles"
max = 2
unit = "cycles"
about = "test-mode count"
