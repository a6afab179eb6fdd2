[[spec]]
name = "sequencer_bench"
figure = "sequencer.failures"
max = 0
about = "Self-checking sequencer bench failures"

[[spec]]
name = "residual"
figure = "trim.residual_na"
min = -0.4
max = 0.4
unit = "nA"
