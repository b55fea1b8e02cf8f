# Test case for benches/report/spec_table.py: a configuration with three rows, one of them included.
include = "tests/cases/spec_run/limits.toml"

[[spec]]
name = "peak"
figure = "ac.peak_db"
max = 0.5
unit = "dB"
about = "peaking | in band"
