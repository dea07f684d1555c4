# the corners of the fixed-gate table tests, in the order of the table
[[corner]]
name = "tt"

[[corner]]
name = "ss_hot"

[[corner]]
name = "ff_cold"
