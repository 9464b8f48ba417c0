The resistor strings
====================

Both strings are drawn by ``src/cells/strings.rs`` from one plan of units, links, pins and guard ring, which gives the subcircuit and the GDS alike.
Each lies in one row of rppd units with a dummy at both ends, inside a p+ guard ring on VSS, and every link between two units is drawn on Metal2 to one length.
``bohtap check-layout`` reads each GDS back and holds these rules, which extraction cannot see.

Coarse string
-------------

The 32 ``rc_unit`` (4 x 8 um) of the 16 segments stand in one row at a pitch of 4.82 um: the unit width plus 0.2 um of SalBlock past each poly edge (Sal.c) and 0.42 um between neighbouring SalBlocks (Sal.b).
The first unit of segment k stands at column k for even k and at column 31 − k for odd k, and its second unit at the mirrored column.
Each segment is therefore point-symmetric about the centre of the row, so a linear gradient along or across the row gives every segment the same sum.
This is the common-centroid symmetry with equal wire lengths that the analysis credits for the low nonlinearity of its measured converter (Voltage-Scaling D/A Converters – Analysis and Practical Design Considerations, Section III).
Because the segments alternate between the two ends, the second unit of each segment stands beside the first unit of the next, and the node links are short.

We use one row because of the links.
In two rows, segment k would take the places (0, x) and (1, 15 − x), and the 16 links inside the segments would join the two rows in reversed order, so on one metal layer each of them would cross every other.
In one row they nest.

- The 16 links inside the segments are arcs above the row, the arc of segment k on a track 0.51 um lower than that of segment k − 1.
- The 15 node links join neighbours below the row. Pin N1 to N15 sits at the middle of each.
- Every link is 0.3 um of Metal2 (under the 0.39 um of M2.e, so the plain 0.21 um spacing holds) and is drawn to the length of the outermost arc, 31 pitches plus twice its rise of 18.36 um, 186.14 um. The shorter links fold back and forth across their own columns.
- The string ends N0 and N16 are stubs of half a link, with the pin at the far end.

Every segment thus holds two units and exactly two links of wire between its node pins.
At the kit's nominal Metal2 sheet resistance of 0.103 Ω per square a link is about 64 Ω, and a segment 128 Ω more than its 1071.9 Ω of rppd, 12 % of R_C.
The term is the same in every segment, so it leaves INL alone.
It lowers the VREF current by about 11 %, and by Eq. 13 of the analysis it moves every major-carry step by about +128 Ω / R_F, +0.03 LSB.
The sizer does not carry the wire yet. The strings are extracted with capacitance only, as signoff advises for cells without MOS, so the term will first be measured on the extracted ``dac8`` with ``parasitics = "rc"``.

Fine string
-----------

The lower ``rle``, the 15 ``rf_unit`` and the upper ``rle`` stand in one row at a pitch of 1.32 um (0.5 um units), with a dummy ``rf_unit`` at both ends.
Neighbours are joined alternately at their lower and upper heads by straight Metal2 links of one pitch, with the tap pins T0 to T15 at the middle of each link.
The lower ``rle`` stands at the foot of the first column and the upper one at the top of the last, point-symmetric about the row's centre.
BB and TB are stubs of half a link at their free heads.
A link is about 0.45 Ω against R_F of 3.5 kΩ.

Guard ring and dummies
----------------------

The ring is 0.48 um of p+ Activ under Metal1 with one contact row, 0.31 um from the units' EXTBlock (EXTB.c), and hugs the row.
Its left side carries the VSS pin.
Each dummy is tied to the ring at both heads by Metal1.
The links leave the ring on Metal2 above it.
A test copy of the design without R_LE draws a Metal2 link in place of each ``rle`` and writes it into the netlist as a 1 mΩ resistor.

Figures
-------

Areas and wiring capacitance are those of ``signoff run signoff/dac8.toml`` in the clean-clone CI run at commit b89cab4, on the design with the 8 um coarse unit, where DRC on the kit's full deck found no violation and LVS matched ports and devices (34 and 19 devices with the dummies).
The rule lines are what ``make check-layout`` printed on the same cells. The longer unit leaves the pitch and the links as they were.

.. list-table::
   :header-rows: 1

   * - figure
     - ``coarse_string``
     - ``fine_string``
   * - bounding box
     - 165.16 x 37.93 um, 6264.5 um²
     - 26.36 x 10.52 um, 277.31 um²
   * - wiring capacitance
     - 583.2 fF
     - 22.8 fF
   * - ring
     - closed, 34 of 34 units inside, on VSS
     - closed, 19 of 19 units inside, on VSS
   * - dummies
     - 1 row of 34 units, a dummy at both ends
     - 1 row of 19 units, a dummy at both ends
   * - centroid
     - worst 0.0 nm over 16 segments (limit 5 nm)
     - worst 0.0 nm for the two ``rle`` (limit 5 nm)
   * - links
     - 31, all 186.140 um, spread 0.000 um (limit 0.1 um)
     - 16, all 1.320 um, spread 0.000 um
   * - string ends
     - N0 and N16 93.070 um
     - BB and TB 0.660 um

The coarse link length agrees with the hand figure above, and ``drawn_strings_pass`` in ``tests/check_layout.rs`` holds it there.
