# Ramp terms fixture

These two tables were written by `make ramp` on the netlist of the design with the 7 um coarse unit (hash and unit in each header) and copied unchanged from `build/ramp/CORNER.txt`.
The deck then stepped its ramps at ngspice's own 10 ns, before the 2 ns limit, so the code-255 terms read about 11 % low at `ss_cold`. The tables are inputs of the sizer's tests, not the terms of the committed design.
They are not edited; a change is made by repeating those two steps.
