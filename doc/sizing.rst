Sizing of dac8
==============

``bohtap size`` chooses the string resistors, the coarse switch of every node on each bus, the fine-select switch and the select style from the switch sweep, and writes ``design/dac8.toml``.
``make design`` runs the sweep and the sizer, which also writes ``design/dac8.report``. The sizer also reads the ramp terms of the VREF current, which ``make ramp`` measures on the netlist of the design in hand. CI measures them on the committed design, runs ``make design`` and fails when either file differs from the committed one.

Method
------

Each figure is predicted at each corner of the specification and held to the limit less the margin below.

.. list-table::
   :header-rows: 1

   * - figure
     - bound used by the sizer
   * - DNL and carry DNL, Ron spread and leakage
     - 0.2 LSB under the limit
   * - INL, systematic
     - 0.2 LSB under the limit
   * - INL with mismatch
     - systematic part plus 4 sigma under the limit
   * - settling
     - 30 % under the limit
   * - noise at 1 kHz
     - 30 % under the limit
   * - VREF current
     - 15 % under the limit

- The static figures come from a nodal solve of the whole network at all 256 codes. Each closed switch is its Ron from the sweep at the node voltage, each open coarse switch draws its measured terminal currents, and each open select switch (and each open tree switch) is its measured off conductance at the mean of its two nodes. The solve is repeated without leakage, and the difference is reported as the leakage term.
- R_LE is fitted by the minimax of Eq. 13 over all carries and corners ("Voltage-Scaling D/A Converters – Analysis and Practical Design Considerations", Section II.C) and drawn as a 0.5 um rppd unit. Eq. 12 and 13 are used with R_C(1 + 2δR), the expansion of Eq. 10 given by Eq. 11; the printed equations carry R_C(1 + δR).
- The mismatch sigma at mid-scale follows Eq. 7 and 9 (Section II.B) with the rppd local variation of the kit's mismatch library.
- Output resistance and settling come from the same network with the swept switch capacitances and the 1 pF load, stepped by backward Euler at 0.25 ns for 1 µs. The stepped network holds every term of the static solve at the final code, leakage included, so each step settles to the static figure. A step has settled when OUT stays within 0.5 LSB of it. The steps are the 12 of the settle bench and, at each corner, 0 and 255 to the code of the highest output resistance.
- Noise is 4kT·Rout of the network plus the rppd flicker noise of every string resistor carried to OUT, at codes 128, 119, 120, 135 and 136. The flicker formula was checked against ngspice (see Flicker noise of rppd).
- The search runs R_F from 1 to 5 kΩ in 250 Ω steps. For each, every coarse switch starts at the smallest gate. At the worst linearity miss, the closed switches of highest Ron are widened one step of the grid. For a carry these are the two switches of its node, and for an INL miss the two of the worst code's segment and the two end switches, which anchor the endpoint fit. This repeats until the linearity bounds hold.
- The select is then tried in both styles at every channel length, from the least width up, until a width passes or misses a static bound. Within one length a wider select only leaks more. Near VREFH at ``ff_hot_lv`` the longer channel leaks less and has less dead-zone Ron (see Switch sweep), so every length is tried. Among the R_F that pass, the least summed cell area wins.
- R_C is two ``rc_unit`` in series. Their width stays 4 um for matching, and the search runs their length from 5.5 to 9.5 um in 0.25 um steps, shortest first (see The coarse unit and the VREF current).
- The VREF current is the strings' current from the nodal solve at every code, and at codes 0, 128 and 255 also that current plus the ramp term measured there.
- Every figure is solved over the VREFL range below as well as over the corners.

The search is greedy, so a smaller design that needs two switches widened at once can be missed.
The network has no wiring capacitance or resistance, no decoder delay and no charge injection, and it reads the off current of a select switch about 8 % low (see Select leakage).
Its VREF current during the supply ramps rests on terms measured on one design, which a re-sized design moves by a few µA (see The coarse unit and the VREF current).
Those terms come from the 10 µs VDD ramps of the ``iref`` bench, so the sizer does not hold a faster ramp (The VREF current in Benches of dac8), and they start the load at the balance of leakage, as the bench does. From a discharged load the current at the cold slow corners is past the limit, and the sizer does not hold it (Start of the load in Benches of dac8).
Signoff's benches on the netlist and on the extracted netlist are the measure of all of these.

Result
------

From ``make design`` on the full sweep of 32 gates (192 tables), with VREFL from 0 V to 50 mV and the ramp terms of this design's own netlist, measured with the ramps of ``iref`` stepped at most 2 ns (The coarse unit and the VREF current). It was committed at b89cab4, and a second ``make ramp`` and ``make design`` on its netlist gave it back unchanged. After each decoder slice took ``inv2`` to drive GN (commit e1bd5db, Benches of dac8, GN drive of the slice), ``make ramp`` and ``make design`` on the new netlist gave the same design again, and only the VREF current lines of the report and its binding row changed.
The run writes ``design/dac8.toml`` and beside it ``design/dac8.report``, the predicted figure of every row at every corner and VREFL point.
Both are generated, committed, and compared by CI with a fresh run.

- R_C = 1071.9 Ω (two units of 4 x 8 um), R_F = 3999.4 Ω (0.5 x 7.6 um), R_LE = 792.5 Ω (0.5 x 1.285 um).
- Coarse switches, bottom bus for nodes 0 to 15: w1_l130 w2_l130 w2_l130 w2_l130 w4_l130 w4_l200 w8_l300 w16_l300 w32_l200 w16_l130 w8_l130 w4_l130 w2_l130 w2_l130 w2_l130 w2_l130.
- Top bus for nodes 1 to 16: w2_l130 w2_l130 w2_l130 w4_l130 w4_l200 w8_l300 w16_l300 w32_l200 w16_l130 w8_l130 w4_l130 w2_l130 w2_l130 w2_l130 w2_l130 w1_l130.
- Decoded fine select with w2_l300 gates. The summed cell area is 3068 um², without the decoders and wiring.

Predicted figures, the least margin of each row over VREFL:

.. list-table::
   :header-rows: 1

   * - row
     - bound
     - ``tt``
     - ``ss_cold``
     - ``ss_cold_rc``
     - ``ss_hot``
     - ``ff_cold``
     - ``ff_hot_lv``
   * - dnl (LSB)
     - 0.3
     - 0.264
     - 0.296
     - 0.181
     - 0.217
     - 0.283
     - 0.288
   * - carry_dnl (LSB)
     - 0.3
     - 0.264
     - 0.296
     - 0.181
     - 0.217
     - 0.283
     - 0.288
   * - inl (LSB)
     - 0.8
     - 0.166
     - 0.205
     - 0.118
     - 0.155
     - 0.165
     - 0.482
   * - inl_mc (LSB, INL + 4 sigma)
     - 1
     - 0.511
     - 0.550
     - 0.463
     - 0.500
     - 0.511
     - 0.827
   * - noise (nV/rtHz)
     - 28
     - 20.3
     - 20.1
     - 21.3
     - 25.2
     - 17.0
     - 24.1
   * - settle (ns)
     - 210
     - 145
     - 174
     - 199
     - 171
     - 123
     - 157
   * - iref (µA)
     - 127.5
     - 90.6
     - 121.2
     - 108.4
     - 72.5
     - 104.4
     - 79.7

The DNL binds, 0.296 LSB at ``ss_cold`` (VREFL 50 mV) against 0.3 LSB. The VREF current bound while the slices drove GN with ``inv``, 127.0 µA at ``ss_cold`` against the bound of 127.5 µA; with ``inv2`` the ramp terms at the cold slow corners fell by about 6 µA, and it reads 121.2 µA there.
Settling is slowest at ``ss_cold_rc``, 198.5 ns for the step 255 to 120, and INL with mismatch is closest at ``ff_hot_lv``, 0.827 LSB against 1 LSB.
At ``ff_hot_lv`` leakage adds -0.502 LSB to the INL and +0.226 LSB to the DNL at VREFL = 0 V, and at the other corners it adds less than 0.04 LSB.
The model is monotonic at every corner.

These are model figures. None is signed off until the DAC is built and signoff's benches pass on its netlist and on its extracted netlist.

Where the R_F search stops
--------------------------

The search ran from 3 to 5 kΩ, and a design with R_F = 3.0 kΩ had come out at its lower end (``tests/cases/design/good.toml``), so the search now starts at 1 kΩ.
The section "search over the coarse unit and the fine resistor" of ``design/dac8.report`` lists every step. In short, on the 8 um coarse unit:

- 2.5 kΩ and every R_F from 3.0 to 4.25 kΩ meet every margin. 4.0 kΩ wins on area, 3068 um² against 3084 um² at 3.5 kΩ and 3087 um² at 3.75 kΩ.
- At 4.5 and 4.75 kΩ the carry DNL misses at ``ff_hot_lv`` (0.311 LSB against 0.3 LSB), and at 5.0 kΩ settling misses at ``ss_cold_rc`` (231 ns against 210 ns).
- From 2.0 to 2.75 kΩ the fitted R_LE falls under the shortest rppd unit that can be drawn at 0.5 um width, 394 Ω. At 2.5 kΩ the design still meets every margin with the longer R_LE, at 3288 um², and at 2.25 and 2.75 kΩ the best point found is a tree select that misses settling at ``ss_cold_rc`` (486 and 496 ns against 210 ns).
- At 2.0 kΩ and below the end resistor can no longer cancel Ron, and the carry DNL misses at ``ff_hot_lv``: 0.502 LSB at 2.0 kΩ and 1.610 LSB at 1.0 kΩ against the bound of 0.3 LSB.

So R_LE stops the search near 2.5 kΩ, and a smaller R_F only costs area below it.
The fine string in parallel with one segment changes the VREF current by under 1 %, so R_F does not bear on it.

The coarse unit and the VREF current
------------------------------------

The first design held R_C at two 4 x 5.5 um units, 747.9 Ω, and its VREF current was that of the strings alone, 111.6 µA at ``ss_cold`` and ``ff_cold``.
The ``iref`` bench read 143.3 µA at ``ss_cold`` on it, because the supply ramps add two terms (see The VREF current in Benches of dac8), so the sizer's 15 % margin held on a figure that the bench did not read.

``make ramp`` now runs the ``iref`` deck (``tb/iref.sp``) at every corner on the netlist of the design in hand, through ``tb/ramp.sh``, and writes ``build/ramp/CORNER.txt``.
Each table holds the current at every code of the deck with VDD on, and the largest current of each ramp, with the netlist's hash and the length of its coarse unit.
A ramp term is that largest current less the current at the same code in the same run. The sizer adds each term to its own current at that code, and the largest sum, or the largest current at any code, is the figure held 15 % below the limit.
The terms are measured, not modelled. The load's term in particular is the step of OUT from the voltage at which it floats while VDD is 0 V to the code's output as the switches close, and that voltage is set by the leakage of the whole DAC.

R_C is searched through the coarse unit's length, shortest first.
A length is passed over when the coarse string alone, with the largest ramp term, already draws more than the bound at some corner (``iref_floor``), or when it is shorter than the coarse unit of the netlist that gave the terms, since the terms were not measured there.
The search stops at the first length where some point meets every margin.
The full search over the first nine lengths (5.5 to 7.5 um), run once on the ramp terms of the first design before the search stopped early, found the least area of each passing length rising with the length: 2826 um² at 6.5 um, 2866 um² at 6.75 um, then 2907, 2947 and 2987 um² up to 7.5 um.

The terms move with the design, so the design and its terms were iterated until the sizer gave back the design that its own terms came from.

.. list-table::
   :header-rows: 1

   * - ramp terms measured on
     - largest term at ``ss_cold`` (VDD ramp, code 255)
     - ``iref`` on that netlist at ``ss_cold``
     - design the sizer then chose
   * - the first design, 5.5 um unit
     - 31.7 µA
     - 143.3 µA
     - 6.5 um unit, R_F 4.0 kΩ (predicted 126.9 µA)
   * - the 6.5 um design
     - 36.0 µA
     - 131.2 µA
     - 7.0 um unit, R_F 4.0 kΩ (predicted 124.7 µA)
   * - the 7.0 um design
     - 35.3 µA
     - 124.1 µA
     - the same 7.0 um design (predicted 124.1 µA), where without the rule below it took a 6.75 um unit (predicted 127.2 µA)
   * - the 7.0 um design with predecoded decoders
     - 33.6 µA
     - 122.3 µA
     - the same 7.0 um design (predicted 122.3 µA)
   * - the same, with the ramps stepped at most 2 ns
     - 49.1 µA
     - 137.9 µA
     - none up to 7.5 um (7.5 um predicted 132.1 µA), then an 8.0 um unit, R_F 4.0 kΩ (predicted 127.2 µA)
   * - the 8.0 um design
     - 48.9 µA
     - 127.0 µA
     - the same 8.0 um design (predicted 127.0 µA)
   * - the 8.0 um design with ``inv2`` driving GN
     - 43.1 µA
     - 121.2 µA
     - the same 8.0 um design (predicted 121.2 µA); shorter units are not sized on these terms

The load's term grew from the first design to the 6.5 um one while the strings' current fell, so a re-sized design has its terms measured again before it is taken.
With the terms of the 7.0 um design, the 6.75 um unit predicts 127.2 µA, inside the bound by 0.3 µA, but its own terms were not measured. Were they to lie between those of the 6.5 and 7.0 um designs, 35.3 to 36.0 µA, it would read up to 127.9 µA, past the bound, and the iteration would swing between the two units. That is why the sizer takes no unit shorter than the one its terms come from, which also makes the iteration end.
Up to the predecoded row the ramps of ``iref`` stepped at ngspice's own limit of 10 ns, which read the load's current peak 11 % low at ``ss_cold`` (see The VREF current in Benches of dac8). With a limit of 2 ns the largest term at ``ss_cold`` grew from 33.6 to 49.1 µA, no unit up to 7.5 um met the bound, and the search was extended to 9.5 um.
The terms were measured by ``make ramp`` on each netlist, and the sizing runs were ``bohtap size`` with the command of ``make design``. Each ``make ramp`` takes about 3.5 minutes on 8 cores (6 ngspice runs, about 17 CPU-minutes with the 2 ns limit), and a sizing run about 3.5 minutes.

Select leakage
--------------

The first sizing took the open select switches as open circuits.
A second simulation of that design at ``ff_hot_lv`` (design review row SL1), made outside this repository with the kit's devices, read INL 1.04 LSB at code 244 where the sizer of commit 5c1ab0d had predicted 0.196 LSB.
The open select PMOS near VREFH sits near Vgs = 0, and its current runs from the upper taps through the output bus into the selected tap.
With the open selects in the solve, the model gives that design INL 0.960 LSB at code 244, a bow of +0.96 LSB at j = 3 and 4 and -0.39 LSB at j = 13, and DNL 0.294 LSB on the step 254 to 255, against 1.04, +1.04, -0.42 and 0.32 from the second simulation.
The conductance at the mean voltage reads the subthreshold current at 50 mV across about 8 % low.
These figures come from the test ``sl1_first_design_against_the_second_simulation`` on the tables in ``tests/cases/ron_first/ff_hot_lv/``.

Re-sized, the select falls from w16_l130 to w2_l300, and the INL at ``ff_hot_lv`` comes to 0.480 LSB.
At 1.175 V and ``ff_hot_lv`` a 4 um gate at L = 0.3 um leaks 183 nS against 541 nS at L = 0.13 um (see Switch sweep), and the new select is an eighth as wide as the first.
R_F = 3.5 kΩ is the least-area point that passes, and the end switches start from the 0.5 um gate that the grid now holds.
The summed cell area fell from 3304 to 2680 um², and the sizer's settling at ``ss_cold_rc`` from 203.75 ns, as the sizing of commit 5c1ab0d gave it for the first design, to 175.75 ns.
The first measurement of this is the static and carry benches at ``ff_hot_lv``, so no pending row is removed on the model's word (design review row IR3).

VREFL range
-----------

A tile may lift VREFL, which moves every coarse node and so the switch dead zone (see Lifted VREFL and the switch dead zone).
The sizer therefore solves the static figures every 25 mV from VREFL = 0 V to the top of the range, and noise and settling at its ends and middle.
``bohtap size --vrefl-max`` sets the top, and the top itself is always solved.
The table gives the design that ``bohtap size --sweep build/ron --limits signoff/dac8.limits.toml --vrefl-max`` finds for each top, each run at commit 73ebd63 on the 192 tables of ``make design``, with ``--out`` to a scratch folder.

.. list-table::
   :header-rows: 1

   * - highest VREFL
     - R_F, select
     - cell area
     - least margin
     - INL + 4 sigma, ``ff_hot_lv``
     - DNL at ``ff_hot_lv``, VREFL = 0 V
   * - 0 V
     - 2999 Ω, w1_l500
     - 2537 um²
     - DNL 0.295 LSB, ``ss_cold``
     - 0.907 LSB
     - 0.277 LSB, of which leakage +0.181
   * - 50 mV (committed)
     - 3499 Ω, w2_l300
     - 2680 um²
     - DNL 0.290 LSB, ``ss_cold``, 50 mV
     - 0.889 LSB
     - 0.274 LSB, of which leakage +0.177
   * - 0.1 V
     - 2999 Ω, w2_l200
     - 2802 um²
     - DNL 0.297 LSB, ``ss_cold``, 0.1 V
     - 0.956 LSB
     - 0.272 LSB
   * - 0.2 V
     - 2999 Ω, w2_l200
     - 3171 um²
     - DNL 0.297 LSB, ``ss_cold``, 0 V
     - 0.823 LSB
     - 0.292 LSB
   * - 0.3 V
     - 4500 Ω, w2_l300
     - 3097 um²
     - DNL 0.299 LSB, ``ff_hot_lv``, 0 V
     - 0.833 LSB
     - 0.299 LSB, of which leakage +0.318

Every range up to 0.3 V now meets the sizer's margins. The sizing before the mends of this release, on the earlier grid of 24 gates, found no design above 50 mV, because settling took 212 to 215.5 ns at ``ss_cold_rc`` against 210 ns.
The search is greedy, so the area does not grow steadily with the range.
The committed design stays at 50 mV, which costs 143 um² over a design for VREFL = 0 V alone.
The wider ranges spend margin at VREFL = 0 V, most of it at ``ff_hot_lv``, where leakage makes up most of the DNL.
The benches of the specification run at VREFL = 0 V and again, as rows of our own, at the top of the committed range, 50 mV, where every row holds on the schematic (VREFL at 50 mV in Benches of dac8).
A wider range would take the same rows at its own top, and none has been run above 50 mV.

Design-review example
---------------------

The example sizing of the design review (32/64 um at L = 0.3 um on nodes 5 to 11, 8/16 um at L = 0.3 um elsewhere, R_F = 6 kΩ, R_LE from the mean Ron) is rejected only at ``ff_hot_lv``, by the carry into node 1: its DNL is 0.524 LSB against the sizer's 0.3 LSB, and the leakage term alone is +0.543 LSB.
The INL there is -0.758 LSB with a leakage term of -0.770 LSB, which takes INL + 4 sigma to 1.14 LSB.
The review's 0.55 LSB was found with the PMOS gates at VDD and at ff, 1.32 V, so it is not the same case; with the gate drivers on VREFH the leakage of the wide L = 0.3 um switches is still what rejects the example.
The figures come from the test ``dr8_review_example_is_rejected_by_leakage`` on the sweep fixture in ``tests/cases/ron_dr8/``.
