# kind, model, ngspice, tolerance (or the ratio's low and high), and whether the comparison must pass

[[relative]]
model = 110.0
ngspice = 100.0
tolerance = 0.1
passes = true

[[relative]]
model = 110.02
ngspice = 100.0
tolerance = 0.1
passes = false

[[relative]]
model = 89.98
ngspice = 100.0
tolerance = 0.1
passes = false

[[relative]]
model = -0.219
ngspice = -0.2
tolerance = 0.1
passes = true

[[relative]]
model = -0.2202
ngspice = -0.2
tolerance = 0.1
passes = false

[[absolute]]
model = 0.049
ngspice = 0.0
tolerance = 0.05
passes = true

[[absolute]]
model = 0.10
ngspice = 0.0499
tolerance = 0.05
passes = false

[[absolute]]
model = -0.05
ngspice = 0.0001
tolerance = 0.05
passes = false

[[ratio]]
model = 0.0701
ngspice = 0.1
low = 0.7
high = 1.4
passes = true

[[ratio]]
model = 0.0699
ngspice = 0.1
low = 0.7
high = 1.4
passes = false

[[ratio]]
model = 0.1401
ngspice = 0.1
low = 0.7
high = 1.4
passes = false

[[ratio]]
model = 0.1399
ngspice = 0.1
low = 0.7
high = 1.4
passes = true
