# Test case for benches/report/crossings_table.py: two corners, two blocks, one budget row.
name = "crossings-case"

[[corner]]
name = "tt"

[[corner]]
name = "cx"

[[cell]]
name = "blka"
bench = "benA"

[[cell]]
name = "blkb"
bench = "benB"

[[bench]]
name = "benA"

[[bench]]
name = "benB"

[[spec]]
name = "gain"
figure = "benA.gain_db"
min = 39
unit = "dB"
about = "gain of A"
