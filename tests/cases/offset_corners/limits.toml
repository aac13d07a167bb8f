[[spec]]
name = "offset_sigma"
max = 2.5
