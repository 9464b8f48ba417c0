* stand-in for dac8 with the same ports, a divider of kit rppd resistors from VREFH to VREFL

.subckt dac8 VREFH VREFL D7 D6 D5 D4 D3 D2 D1 D0 OUT VDD VSS
XTOP VREFH MID VSS rppd w=0.5u l=20u
XBOTTOM MID VREFL VSS rppd w=0.5u l=20u
XTAP MID OUT VSS rppd w=0.5u l=5u
RSUPPLY VDD VSS 100k
.ends
