cell = "offgrid"
ports = ["d", "g", "s", "b"]

[device.n0]
kind = "nmos"
pins = { d = "d", g = "g", s = "s", b = "b" }
w = 0.1525
l = 0.13
