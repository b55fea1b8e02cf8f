# Test case for benches/report/spec_table.py: the included rows.
[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 39
max = 41
unit = "dB"
about = "midband gain"

[[spec]]
name = "gain_stretch"
figure = "ac.gain_db"
min = 39.9
unit = "dB"
stretch = true

[[spec]]
name = "err"
figure = "dc.err_mv"
max = 20
unit = "mV"
