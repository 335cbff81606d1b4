include = "signoff/limits.toml"

[[bench]]
name = "line"
deck = "benches/line.sp"

[[spec]]
name = "cell_swing"
figure = "dcell.swing_v"
min = 0.6
unit = "V"
about = "Delay cell output swing (schematic, dcell bench)"

[[spec]]
name = "pump_spread"
figure = "cpump.i_spread_pct"
max = 10
unit = "%"
about = "Worst pump current change over the operating window (schematic, cpump bench)"
