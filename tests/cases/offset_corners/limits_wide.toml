[[spec]]
name = "offset_sigma"
max = 5
