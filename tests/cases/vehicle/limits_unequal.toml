[[corner]]
name = "tt"
params = { imbalance = 0.02 }

[[corner]]
name = "ss"
params = { imbalance = 0.01 }
