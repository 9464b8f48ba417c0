Lifted VREFL and the switch dead zone
=====================================

Coarse node k sits at VREFL + k·(VREFH − VREFL)/16, while the on-resistance of its switches depends only on the node voltage.
At ss, VDD = 1.08 V and −40 °C both devices of a transmission gate are near threshold between about 0.45 and 0.7 V.
With VREFL = 0 this band falls on nodes 6 to 9, which the plan sizes wide, and the other nodes get small switches.
Raising VREFL to 0.3 V (VREFH stays at 1.2 V) moves the band down onto nodes 3 to 6, and nodes 3 to 5 carry small switches chosen for 0.225 to 0.375 V.

Run
---

``tb/vrefl_lift.sp`` holds one transmission gate, ``sg13_lv_nmos`` w=8u l=0.13u ng=4 beside ``sg13_lv_pmos`` w=16u l=0.13u ng=4.
The NMOS gate is at VDD = 1.08 V, the PMOS gate at 0 V, the NMOS bulk at 0 V and the NWell at VREFH = 1.2 V.
Models are ``mos_ss`` of the kit's low-voltage MOS corner library, at −40 °C.
The signal is swept by operating points with 1 mV across the switch, from 0 to 1.2 V in 25 mV steps and then exactly over the 17 node voltages for VREFL = 0 (0.075·k V) and for VREFL = 0.3 V (0.3 + 0.05625·k V).
A second gate, 32/64 um at L = 0.3 um with 16 fingers (2 um and 4 um per finger), is swept alongside for comparison.

The deck is run in its own folder with one thread:

.. code-block:: sh

   mkdir -p build/vrefl_lift && cd build/vrefl_lift
   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
   PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b ../../tb/vrefl_lift.sp > vrefl_lift.log

It ran in 0.25 s with ngspice-45.

Results
-------

Ron of the 8/16 um gate at the coarse nodes, rounded to the ohm:

.. list-table::
   :header-rows: 1

   * - k
     - V at VREFL = 0
     - Ron (Ω)
     - V at VREFL = 0.3 V
     - Ron (Ω)
   * - 0
     - 0
     - 98
     - 0.300
     - 350
   * - 1
     - 0.075
     - 121
     - 0.356
     - 552
   * - 2
     - 0.150
     - 158
     - 0.413
     - 1025
   * - 3
     - 0.225
     - 222
     - 0.469
     - 2587
   * - 4
     - 0.300
     - 350
     - 0.525
     - 10549
   * - 5
     - 0.375
     - 663
     - 0.581
     - 10063
   * - 6
     - 0.450
     - 1811
     - 0.638
     - 2535
   * - 7
     - 0.525
     - 10549
     - 0.694
     - 1063
   * - 8
     - 0.600
     - 6086
     - 0.750
     - 611
   * - 9
     - 0.675
     - 1356
     - 0.806
     - 415
   * - 10
     - 0.750
     - 611
     - 0.863
     - 311
   * - 11
     - 0.825
     - 373
     - 0.919
     - 249
   * - 12
     - 0.900
     - 267
     - 0.975
     - 208
   * - 13
     - 0.975
     - 208
     - 1.031
     - 181
   * - 14
     - 1.050
     - 173
     - 1.088
     - 160
   * - 15
     - 1.125
     - 150
     - 1.144
     - 145
   * - 16
     - 1.200
     - 133
     - 1.200
     - 133

On the 25 mV grid the 8/16 um gate peaks at 15.9 kΩ at 0.55 V, above the 12.1 kΩ of the plan's first sweep.
Points between the grid steps were not simulated, so the true maximum may be somewhat higher.
The 32/64 um gate at L = 0.3 um has 477 Ω at 0.55 V and peaks at 625 Ω at 0.60 V. At the lifted nodes 4 and 5 it has 362 Ω and 606 Ω.

Carry DNL
---------

The DNL at the major carry of node k follows Eq. 13 of the analysis (Voltage-Scaling D/A Converters – Analysis and Practical Design Considerations, Section II.C), with both coarse switches at node k of the same size.
We take R_C = 750 Ω, R_F = 4 kΩ and R_LE = 1.3 kΩ, which cancels a nominal Ron of 325 Ω.
The residual is then 2·(Ron − 325 Ω)/R_F in LSB.
Eq. 13 assumes a fine-string current of V_C/(16·R_F), so we also give the step with the full string resistance 15·R_F + 2·R_LE + 2·Ron, that is DNL = 16·(R_C + 2·(Ron + R_LE))/(15·R_F + 2·R_LE + 2·Ron) − 1.

.. list-table::
   :header-rows: 1

   * - carry at lifted node
     - Ron (Ω)
     - Eq. 13 (LSB)
     - with string current (LSB)
     - Eq. 13 with R_LE = 0 (LSB)
   * - 4 (0.525 V)
     - 10549
     - +5.11
     - +3.67
     - +4.46
   * - 5 (0.581 V)
     - 10063
     - +4.87
     - +3.54
     - +4.22

Node 4 is the worst carry. With the string current included, nodes 3 and 6 reach +1.01 and +0.99 LSB, and nodes 2 and 7 reach +0.34 and +0.35 LSB, above the 0.3 LSB the sizer allows.
At VREFL = 0 the same switches see 350 Ω and 663 Ω at nodes 4 and 5, so a sizer that only looks at VREFL = 0 keeps them small.

The case holds. Ron at nodes 4 and 5 is 10.5 kΩ and 10.1 kΩ rather than 12.1 kΩ, and the carry DNL is +3.5 to +5.1 LSB depending on the form, against a limit of 0.5 LSB.
These figures come from a single switch and the formula. No carry bench, resistor string, mismatch or other corner was simulated, and Ron was taken with 1 mV across the switch, while the fine-string current puts several millivolts across a 10 kΩ switch.

Rule for the design
-------------------

- The allowed VREFL range must be stated in the datasheet. The locked specification holds VREFL at 0 V, so rows of our own sign-off configuration must hold the range.
- Every switch must be sized for every voltage it sees over that range, so the sizer sweeps VREFL as well as the corners.
- ``static``, ``carry``, ``settle`` and ``noise`` must also run at the highest allowed VREFL.

We proposed 0 to 0.3 V as the range.
Over that range every node from 3 to 9 passes through part of the dead zone, against nodes 6 to 9 at VREFL = 0, so more switches get wide and the added capacitance counts against settling.

Outcome
-------

The sizer now solves every figure over a VREFL range (see Sizing of dac8, VREFL range).
Up to 0.3 V its best point misses the sizer's settling margin by 5.5 ns and its DNL margin by 0.009 LSB; up to 50 mV it meets every margin, so the committed design is sized for VREFL from 0 V to 50 mV and no more is offered.
The benches of the specification hold VREFL at 0 V; running ``static``, ``carry``, ``settle`` and ``noise`` at 50 mV waits for the benches themselves.
