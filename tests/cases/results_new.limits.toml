# a limits file of rows not locked yet, for tests/test_results.py
[[spec]]
name = "bandwidth_m4"
figure = "model.bandwidth_m4_mhz"
min = 2.0
max = 4.5
unit = "MHz"
