[[spec]]
figure = "x.y"
max = 3
