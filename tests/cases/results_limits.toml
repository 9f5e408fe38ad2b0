# corners and rows for tests/test_results.py
[[corner]]
name = "typical"
vdd = 0.70

[[corner]]
name = "slow"
vdd = 0.60

[[spec]]
name = "overlap"
figure = "dco.overlap_pct"
min = 3
unit = "%"

[[spec]]
name = "jitter"
figure = "loop.tie_pp_ps"
max = 10
unit = "ps"

[[spec]]
name = "jitter_stretch"
figure = "loop.tie_pp_ps"
max = 6
unit = "ps"
stretch = true

[[spec]]
name = "bandwidth"
figure = "model.bandwidth_mhz"
min = 2.0
max = 4.5
unit = "MHz"

[[spec]]
name = "chain"
figure = "chain.divide_errors"
max = 0
unit = "cases"
corners = ["slow"]
