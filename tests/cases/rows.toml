# rows for the crossing record's tests
[[corner]]
name = "tt"

[[spec]]
name = "gain"
figure = "function.gain_db"
min = 11
max = 13

[[spec]]
name = "gain_tt"
figure = "function.gain_db"
min = 11.5
corners = ["tt"]

[[spec]]
name = "noise_stretch"
figure = "noise.vn_in_nv"   # a trailing comment
max = 9
stretch = true
