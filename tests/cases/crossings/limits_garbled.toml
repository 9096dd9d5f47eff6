kind = "models
[[spec]
