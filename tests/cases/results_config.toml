# a configuration that adds one row before a review locks it, for tests/test_results.py
include = ["tests/cases/results_limits.toml", "tests/cases/results_new.limits.toml"]

[[spec]]
name = "drift"
figure = "model.drift_phase_error_ps"
max = 100
unit = "ps"
