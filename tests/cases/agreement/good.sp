* a divider whose operating point prints one figure
V1 A 0 {vdd}
R1 A B 1k
R2 B 0 1k
.control
op
let value = v(b)
echo "value = $&value"
.endc
.end
