[[corner]]
name = "tt"
params = { imbalance = 0.02 }

[[corner]]
name = "ss"
params = { vcm = 0.55 }
