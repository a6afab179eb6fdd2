kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = -20
params = { vddl = 1.08 }

[[corner]]
name = "fast"
process = "ff"
vdd = 3.6
temp = 70
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { vddl = 1.32 }

[[bench]]
name = "program"
deck = "benches/program.spice"

[[bench]]
name = "a1_loop"
deck = "benches/a1_loop.spice"

[[spec]]
name = "error_1u"
figure = "program.err_pct"
min = -2.0
max = 2.0
unit = "%"
cell = "front"
at = { data_code = 1000, icol = 183e-6, pixel_mu = [3, 30] }

[[spec]]
name = "phase_margin_a1"
figure = "a1_loop.pm_deg"
min = 45
unit = "deg"
cell = "front"
at = { icol = [10e-6, 183e-6], pixel_mu = [3, 30] }

[[spec]]
name = "comparator_delay"
figure = "comparator.delay_ns"
max = 200
unit = "ns"
cell = "comparator"

[[spec]]
name = "phase_margin_program"
figure = "program_loop.pm_deg"
min = 45
unit = "deg"
cell = "front"
at = { data_code = [10, 1000] }
