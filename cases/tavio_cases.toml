# Tavio kept cases and corner crossings, run by make outside CI

include = "signoff/tavio.toml"

# Crossings of the specification's ranges beyond the three sign-off corners
[[corner]]
name = "x_slow_cold"
process = "ss"
vdd = 1.62
temp = 0
params = {vbat = 3.0, rbat = 50e3}

[[corner]]
name = "x_fast_hot_low"
process = "ff"
vdd = 1.62
temp = 70
res = "low"
cap = "low"
params = {vbat = 3.0, rbat = 10e3}

[[corner]]
name = "x_ss_passives_low"
process = "ss"
vdd = 1.62
temp = 0
res = "low"
cap = "low"
params = {vbat = 3.0, rbat = 50e3}

[[corner]]
name = "x_ff_passives_high"
process = "ff"
vdd = 1.98
temp = 70
res = "high"
cap = "high"
params = {vbat = 4.2, rbat = 10e3}

[[bench]]
name = "vdd_ramp"
deck = "benches/vdd_ramp.sp"
minutes = 30

[[bench]]
name = "vdd_loss"
deck = "benches/vdd_loss.sp"
minutes = 30

[[bench]]
name = "vdd_step"
deck = "benches/vdd_step.sp"
minutes = 30

# the power-down deck at one supply pair a run, so that no more than one ngspice starts
[[bench]]
name = "pd_one"
deck = "benches/pd.sp"
minutes = 15

[[bench]]
name = "vdd_step_unreset"
deck = "benches/vdd_step_unreset.sp"
minutes = 30

[[bench]]
name = "overrun"
deck = "benches/overrun.sp"
minutes = 180

[[bench]]
name = "long_burst"
deck = "benches/long_burst.sp"
post = "python3 -m tavio.ppm"
minutes = 180

[[bench]]
name = "vdd_ramp_count"
deck = "benches/vdd_ramp_count.sp"
minutes = 90
