# Ramp terms fixture

These two tables were written by `make ramp` on the netlist of the design with the 7 um coarse unit (hash and unit in each header) and copied unchanged from `build/ramp/CORNER.txt`.
They are not edited; a change is made by repeating those two steps.
