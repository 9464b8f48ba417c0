kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "slow"
process = "xx"
vdd = 1.08
temp = -40
res = "bcs"
cap = "bcs"
