* a deck whose only instance names a subcircuit that no file defines
X1 A 0 no_such_cell
V1 A 0 1
.control
op
echo "value = 1"
.endc
.end
