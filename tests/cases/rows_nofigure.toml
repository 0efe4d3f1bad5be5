[[spec]]
name = "gain"
min = 11
