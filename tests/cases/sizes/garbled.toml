cell = "garbled"
ports = ["d"
[device.n0
