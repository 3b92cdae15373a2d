[[spec]]
name = "a"
max 3
