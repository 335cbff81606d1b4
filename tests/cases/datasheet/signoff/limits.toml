kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {rfac = 1.0, cfac = 1.0, wl = 1.0}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = {rfac = 1.2, cfac = 1.2, wl = 1.0}

[[spec]]
name = "fout_high"
figure = "line.fmax_ghz"
min = 4.0
unit = "GHz"
about = "Highest output frequency reached over bands and control voltage (schematic, delay-line bench)"

[[spec]]
name = "bw_narrow"
figure = "model.bw_narrow_mhz"
min = 5
max = 15
unit = "MHz"
about = "Closed-loop bandwidth at 1x pump current (model)"

[[spec]]
name = "quadrature"
figure = "quad.spacing_error_ps"
max = 3
unit = "ps"
corners = ["ss"]
reason = "the specification states the slow corner for the mismatch run"
about = "Worst quadrature spacing error at the output pins, untrimmed, over the fixed-seed mismatch run (schematic, delay-line bench)"

[[spec]]
name = "jitter"
figure = "noise.jitter_ps"
max = 3
unit = "ps"
corners = ["tt"]
reason = "the specification states the typical corner for jitter"
about = "Integrated random jitter 10 kHz to 200 MHz, narrow mode, estimated from impulse sensitivity and device noise (model)"

[[spec]]
name = "jtf_peaking"
figure = "model.jtf_peaking_db"
stretch = true
unit = "dB"
about = "Peaking of the reference-to-output jitter transfer, reported (model)"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 12
unit = "mW"
corners = ["tt"]
reason = "the specification states typical at 3.2 GHz for power"
about = "Supply power of every analog block in lock at 3.2 GHz (schematic, transistor loop run)"

[[spec]]
name = "logic_power"
figure = "flow.power_mw"
stretch = true
unit = "mW"
corners = ["tt"]
reason = "the flow script reports the logic's power at the typical library corner"
about = "Power of the routed logic at 400 MHz, reported (layout of the logic)"

[[goal]]
figure = "total_power_mw"
value = "spec.power + spec.logic_power"
max = 12
