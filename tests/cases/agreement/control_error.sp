* a deck whose control block reads a node that does not exist
V1 A 0 1
R1 A 0 1k
.control
op
let value = v(nothing)
echo "value = $&value"
.endc
.end
