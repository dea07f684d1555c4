kind = "models"

[[corner]]
name = "tt"
vdd = 3.3

[[corner]]
process = "ss"
vdd = 3.0

[[spec]]
name = "gain"
