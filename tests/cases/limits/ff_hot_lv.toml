# A test copy of the specification with the corner ff_hot_lv only.
# VREF is 1.2 V at every corner while VDD moves with the corner. Inputs swing from VSS to VDD, and OUT drives a 1 pF cap_cmim.

kind = "analog"
kit = "ihp-sg13g2"

# CORNERS
[[corner]]
name = "ff_hot_lv"          # leaky switches with VREF above VDD
process = "ff"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"
params = { vref = 1.2 }

# SPECIFICATION
[[spec]]
name = "dnl"
figure = "static.dnl_abs_max_lsb"
max = 0.5
unit = "LSB"
about = "largest |DNL| over the 255 code steps, endpoint fit"

[[spec]]
name = "carry_dnl"
figure = "carry.dnl_abs_max_lsb"
max = 0.5
unit = "LSB"
about = "largest |DNL| over the 15 major-carry steps (codes 16k-1 to 16k)"

[[spec]]
name = "inl"
figure = "static.inl_abs_max_lsb"
max = 1.0
unit = "LSB"
about = "largest |INL| over the 256 codes, endpoint fit"

[[spec]]
name = "inl_mc"
figure = "static.inl_abs_max_lsb"
max = 1.0
unit = "LSB"
samples = 30
corners = ["ff_hot_lv"]
about = "as inl, in every mismatch sample"

[[spec]]
name = "monotonic"
figure = "static.monotonic"
min = 1
about = "1 when every one of the 255 code steps rises, else 0"

[[spec]]
name = "monotonic_mc"
figure = "static.monotonic"
min = 1
samples = 30
corners = ["ff_hot_lv"]
about = "as monotonic, in every mismatch sample"

[[spec]]
name = "noise"
figure = "noise.vn_1k_nv"
max = 40
unit = "nV/rtHz"
about = "output noise density at 1 kHz, 1 pF load, worst of mid-scale (code 128) and the highest-impedance codes beside it (119, 120, 135, 136)"

[[spec]]
name = "settle"
figure = "settle.t_settle_ns"
max = 300
unit = "ns"
about = "input edge to OUT within 0.5 LSB of its final value, worst of the steps 0-255, 255-0, 0-128, 255-127, 127-128, 128-127, 0-136, 255-119, 0-120, 255-135, 0-8, 255-247, 1 pF load"

[[spec]]
name = "iref"
figure = "iref.iref_max_ua"
max = 150
unit = "uA"
about = "largest current drawn from VREF over codes, and while VDD ramps from 0 V with VREF present"

[[spec]]
name = "area"
figure = "dac8.area_um2"
max = 20000
unit = "um2"
stretch = true
about = "layout bounding box"
