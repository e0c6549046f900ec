[[corner]]
name = "tt"
params = { vcm = 0.55, imbalance = 0.02 }

[[corner]]
name = "ss"
params = { vcm = 0.55, imbalance = 0.02 }
