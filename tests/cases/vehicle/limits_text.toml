[[corner]]
name = "tt"
params = { imbalance = "1 %" }
