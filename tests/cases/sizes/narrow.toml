cell = "narrow"
ports = ["d", "g", "s", "b"]

[device.n0]
kind = "nmos"
pins = { d = "d", g = "g", s = "s", b = "b" }
w = 0.145
l = 0.13
