# hand-made rows with known min, typical, max and status for tests/test_datasheet.py
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 2.2
temp = 0
res = "wcs"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 3.6
temp = 70
res = "bcs"

[[spec]]
name = "rising"
about = "Rising values"
figure = "top.rise"
min = 10.0
max = 20.0
unit = "nA"

[[spec]]
name = "falling"
about = "Falling values"
figure = "top.fall"
min = 10.0
max = 20.0
unit = "nA"

[[spec]]
name = "leak"
about = "Leak over samples"
figure = "match.leak"
max = 1.0
unit = "nA"
corners = ["tt", "slow_cold"]
samples = 3

[[spec]]
name = "no_typical"
about = "Measured away from tt"
figure = "headroom.margin_mv"
min = 0.0
unit = "mV"
corners = ["slow_cold"]

[[spec]]
name = "release"
about = "Settling after a release"
figure = "zero.settle_us"
max = 100.0
unit = "us"
corners = ["tt", "slow_cold"]
samples = 2

[[spec]]
name = "settle_goal"
about = "Settling, stretch goal"
figure = "ramp.settle_us"
max = 20.0
unit = "us"
stretch = true

[[spec]]
name = "unmeasured"
about = "A row without values"
figure = "model.err_pct"
min = -2.0
max = 2.0
unit = "%"

[[goal]]
name = "lsb_goal"
about = "Step, stretch goal"
figure = "trim.lsb_pct"
max = 2.0
unit = "%"
at = {temp = 27, vdd = 3.3}
