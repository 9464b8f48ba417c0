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

# The figures' own bounds: Rout and noise 10 %, settling 20 %, INL sigma 0.7 to 1.4

[[figure]]
name = "rout"
model = 5500.0
ngspice = 5000.0
passes = true

[[figure]]
name = "rout"
model = 5500.6
ngspice = 5000.0
passes = false

[[figure]]
name = "noise"
model = 17.98
ngspice = 20.0
passes = false

[[figure]]
name = "noise"
model = 18.02
ngspice = 20.0
passes = true

[[figure]]
name = "settle"
model = 143.98
ngspice = 120.0
passes = true

[[figure]]
name = "settle"
model = 144.02
ngspice = 120.0
passes = false

[[figure]]
name = "settle"
model = 95.98
ngspice = 120.0
passes = false

[[figure]]
name = "inl_sigma"
model = 0.1401
ngspice = 0.1
passes = false

[[figure]]
name = "inl_sigma"
model = 0.0701
ngspice = 0.1
passes = true
