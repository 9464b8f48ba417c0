# Ramp terms of the first design

These two tables were written by `tb/ramp.sh` on the netlist of the first design, whose coarse unit was 4 x 5.5 um (commit ae78422, hash and unit in each header), and copied unchanged from `build/ramp/CORNER.txt`.
The deck then stepped its ramps at ngspice's own 10 ns, before the 2 ns limit.
The sizer may take them for any coarse unit from 5.5 um up, which the test of impossible settling needs. They are not edited.
