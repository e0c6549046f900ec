[[corner]]
name = "tt"
params = { imbalance = 0.0 }
