# boxes in um, in the coordinates of the top cell; all applies to every layer
[keepout]
Metal1 = [[2.0, 2.0, 12.0, 12.0]]
Metal2 = [[2.0, 2.0, 12.0, 12.0], [20.0, 0.0, 24.0, 40.0]]
all = [[30.0, 30.0, 40.0, 40.0]]
