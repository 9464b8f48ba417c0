Benches of dac8
===============

The dac8 netlist is written by ``bohtap netlist`` from ``design/dac8.toml`` and measured by the five decks in ``tb/``, which signoff runs at the six corners of the specification.
Until the layout exists signoff holds every row to the schematic, so the figures below are schematic figures.
They come from ``signoff run signoff/dac8.toml`` (signoff 1.6c, 8 cores) in the clean-clone CI run at commit e1bd5db on 2026-12-26, on the design re-sized with the ramp terms of ``iref`` stepped at most 2 ns (R_C = 1071.9 Ω, R_F = 3999.4 Ω) and with ``inv2`` driving each decoder slice's GN. That run passed, and its signoff run ended SIGNOFF OPEN with every row met on the schematic and open only for the missing layout. The predictions are from ``design/dac8.report`` of the same commit.
The static, noise and fault figures are the same as in the CI run at commit b89cab4, before ``inv2``; the settling times are 0.01 to 0.18 ns shorter and the VREF current is about 6 µA lower at the cold slow corners (GN drive of the slice).
Predecoded decoders compares the netlists before and after predecoding on the earlier design with R_C = 942.3 Ω, and GN drive of the slice on the present one.

Decks
-----

- ``static`` visits all 256 codes in one DC sweep in Gray order at reltol = 1e-7 and writes OUT to ``static.dat``. The flipping bit passes through seven points near the logic threshold, because ngspice finds no Newton solution of the PSP103 gates across a whole step and would fall back to gmin stepping at every code. ``bohtap measure static`` fits the end points and prints INL, DNL and monotonicity.
- ``carry`` runs the same way over codes 0, 255 and each 16k−1 and 16k, and ``bohtap measure carry`` prints the worst of the 15 major-carry steps.
- ``noise`` runs ``.noise`` at codes 128, 119, 120, 135 and 136 and prints the worst density at 1 kHz.
- ``settle`` drives the 12 steps of the specification with 1 ns edges from VDD-level sources. The start and final values of each step and the LSB come from operating points at reltol = 1e-7 at the same corner, and ``bohtap measure settle`` takes the last time OUT leaves ±0.5 LSB of the final value, from the 50 % point of the edge. The measure refuses a list that lacks one of the 12 steps, a step whose two operating points lie less than 0.5 LSB apart, and a wave whose first sample (before the edge) is more than 0.5 LSB from the start value or whose last is more than 0.5 LSB from the final value, so that a flat wave cannot read 0 ns. The swing is not held to the codes' distance, because the quarter-width switches of ``switch_quarter_settle`` read a DNL of 1.8 LSB and must still be measured.
- ``iref`` reads the current from VREFH at codes 0, 127, 128, 255 and every carry, ramps VDD from 0 V to the corner's supply in 10 µs with VREF present at codes 0, 128 and 255, and ramps VREF in 10 µs with VDD at 0 V. The ramps step at most 2 ns (see The VREF current). It prints the largest current of all of them, and writes each code's current and each ramp's largest current to ``ramp.txt``, from which the sizer takes its ramp terms.

Every deck drives OUT into a 1 pF ``cap_cmim``, and every code reaches the switches through the decoders.

``noise`` and ``iref`` print no figure when a run is broken. They stop with an ``error:`` line and exit status 1 when an analysis gives no result, a sweep or ramp ends short, or a density or current is not finite. Each starts its worst from the first value that it reads, because ngspice takes every comparison with NaN as false.
The agreement suite runs both decks at ``tt`` on a stand-in ``dac8`` of three rppd resistors, with planted NaN, failed analyses and unequal values (``tests/agreement/test_decks.py``).

Solver and saved vectors
~~~~~~~~~~~~~~~~~~~~~~~~

``static``, ``carry`` and ``settle`` set ``.options klu``, so ngspice solves with KLU in place of its default sparse solver.
``static`` and ``carry`` also set ``save out`` before the sweep, so the plot holds only OUT and the sweep, and the loop that reads OUT at each code then takes almost no time.
The kit's ngspice setup leaves KLU off because it does not serve every analysis, so each deck was run before and after the change on the netlist of commit a86fd28, before the decoders were predecoded.

``bohtap measure agree BEFORE AFTER --within 0.002`` compares two files of the same codes, code by code, against the endpoint LSB of the first, and fails when the largest change exceeds the bound.
The decks print OUT to six significant digits (10 µV above 1 V, about 0.002 LSB), and the files of ``signoff sim signoff/dac8.toml static --corner CORNER --schematic --samples 0`` (and ``carry``) before and after the change are identical.
The same run folders with a ``wrdata`` of OUT at 13 digits give these changes:

.. list-table::
   :header-rows: 1

   * - deck
     - corner
     - largest change of OUT, LSB
     - at code
   * - ``static``
     - ``tt``
     - 1.5e-8
     - 198
   * - ``static``
     - ``ss_cold_rc``
     - 2.0e-8
     - 120
   * - ``static``
     - ``ff_hot_lv``
     - 4.2e-8
     - 232
   * - ``carry``
     - ``tt``
     - 5.1e-9
     - 175

The printed and the 13-digit files are in ``tests/cases/decks_klu/``, and ``klu_decks_agree_with_the_sparse_solver`` holds every pair within 0.002 LSB.
``settle`` with KLU reads t_settle_ns = 136.779 ns at ``tt`` and 196.846 ns at ``ss_cold_rc``, the same as without it to 1e-6 ns, and every step's time agrees as closely.
With KLU, ngspice prints singular-matrix warnings at the first operating points and recovers through gmin stepping, and the runs end without error.

``noise`` and ``iref`` keep the sparse solver.
ngspice 45 runs no ``.noise`` with KLU, and ``noise`` stops with its ``error:`` line at code 128.
``iref`` runs 0.88 times as long with KLU, but iref_max_ua moves from 99.799 to 99.813 µA in the VDD ramp at code 255, more than the 0.01 µA allowed for the change, while every other current it prints is unchanged.

Each deck before and after the change was timed at ``tt`` on 2026-12-25 as a whole ngspice process, one thread a run, the two decks in turn on the shared 8-core machine.
The times are medians, and the ratio is the median of the ratios of the pairs:

.. list-table::
   :header-rows: 1

   * - deck
     - pairs
     - before, s
     - after, s
     - after / before
   * - ``static``
     - 3
     - 79.9
     - 58.3
     - 0.74
   * - ``carry``
     - 7
     - 17.2
     - 12.5
     - 0.71
   * - ``settle``
     - 2
     - 94.2
     - 68.6
     - 0.73
   * - ``iref`` (not taken)
     - 2
     - 57.1
     - 50.3
     - 0.88

Earlier calls gave 0.78 for ``static`` over two pairs (63.0 against 81.9 s) and 0.87 for ``carry`` over five (12.6 against 16.2 s). Other work shared the machine, and the pairs of one call spread as widely.

Fewer points a code
~~~~~~~~~~~~~~~~~~~

The 60 Monte Carlo samples of ``static`` are most of a signoff's time, so the seven points a code were tried again on the predecoded netlist with KLU.
Scratch runs of 2026-12-26 copied signoff's ``static`` run folder on the netlist of commit 47584c2 and changed only the ramp's points (fractions of VDD at which the flipping bit is solved) or one option, with each corner's model sections, temperature and VDD as signoff writes them, and the kit's mismatch sections with ``.option seed`` for the two mismatch runs (not a bench of this repository).
Each cell gives the CPU seconds of one run, eight runs at once on the shared machine, and in parentheses the number of times ngspice printed that it finished gmin stepping, once for the first operating point and once for each point where Newton's method failed:

.. list-table::
   :header-rows: 1

   * - points a code
     - ``tt``
     - ``ss_cold``
     - ``ff_hot_lv``, mismatch seed 5
     - ``tt``, mismatch seed 16
   * - 7: 0.44, 0.50, 0.55, 0.60, 0.66, 0.78, 1 (the deck's)
     - 49.0 (2)
     - 57.9 (10)
     - 30.8 (1)
     - 68.9 (33)
   * - 7, with ``.options rshunt=1e12``
     - 45.2 (1)
     - 54.3 (2)
     - 37.8 (1)
     - 78.3 (34)
   * - 6: 0.40, 0.46, 0.52, 0.58, 0.66, 1
     - 102.0 (86)
     - 73.3 (43)
     - 38.8 (11)
     - 79.6 (49)
   * - 5: 0.40, 0.48, 0.56, 0.66, 1
     - 95.0 (86)
     - 40.0 (2)
     - 33.4 (1)
     - 50.0 (14)
   * - 4: 0.45, 0.55, 0.65, 1
     - 33.2 (1)
     - 40.0 (1)
     - 33.4 (9)
     - 71.9 (51)
   * - 3: 0.55, 0.70, 1
     - 30.6 (1)
     - 90.7 (86)
     - 56.7 (41)
     - 76.1 (55)
   * - 2: 0.55, 1
     - 31.6 (1)
     - 93.0 (88)
     - 55.1 (41)
     - 84.8 (64)

The time follows the number of points that fall back to gmin stepping, and that number moves with the corner and the sample in a way that the points do not control: the fastest ramps at ``tt`` are the slowest at ``ss_cold``, and no ramp tried is faster than the deck's in all four columns.
``rshunt`` (a 1 TΩ resistor from every node to ground) did not stop the fallbacks either.
Two and three points at first points of 0.45 to 0.8 also fell back at 50 to 64 points of ``tt`` within the first 50 s, and those runs were stopped.
The deck keeps its seven points. The fallbacks at ``tt`` with seed 16 show that a mismatch run can cost half as much again as the nominal one.

Predecoded decoders
~~~~~~~~~~~~~~~~~~~

Both 4-to-16 decoders are predecoded: two ``predecoder`` cells take D3 D2 and D1 D0 and each ``dec_slice`` is a NOR2 of one line of each, followed by two inverters and ``inv_ref`` as before. The second inverter, which drives GN, is now ``inv2`` (GN drive of the slice below); the comparison that follows was run with ``inv`` there.
A decoder holds 208 transistors instead of 304, so dac8 holds 512 instead of 704.
The clean-clone CI run at commit 138e075 (decks with KLU and the predecoded netlist) is compared here with the run at commit a86fd28 (the netlist before predecoding, the decks before KLU), row by row and corner by corner, both on the design with R_C = 942.3 Ω and with the ramps of ``iref`` at ngspice's own step.
The 138e075 run failed only because ``design/dac8.report`` then still held the VREF current of the old ramp terms, and its signoff run ended SIGNOFF OPEN as before.

.. list-table::
   :header-rows: 1

   * - row
     - a86fd28
     - 138e075
     - change
   * - ``dnl``, ``carry_dnl``, ``inl``, ``monotonic`` and their VREFL rows
     - 0.288, 0.288, 0.449 LSB, 1 (worst)
     - the same at every corner
     - none
   * - ``settle`` at ``tt``, ``ss_cold``, ``ss_cold_rc``, ``ss_hot``, ``ff_cold``, ``ff_hot_lv`` (ns)
     - 136.78, 144.06, 196.85, 178.18, 108.00, 164.96
     - 136.72, 144.08, 196.92, 178.18, 107.87, 164.89
     - +0.025 ns at ``ss_cold``, +0.070 ns at ``ss_cold_rc``
   * - ``settle_vrefl``, same order (ns)
     - 137.34, 144.54, 197.39, 178.71, 108.21, 165.14
     - 137.28, 144.57, 197.46, 178.72, 108.08, 165.07
     - +0.037, +0.066 and +0.008 ns at ``ss_cold``, ``ss_cold_rc`` and ``ss_hot``
   * - ``inl_mc`` at ``tt``, mean, sigma and worst of 30 samples (LSB)
     - 0.212, 0.043, 0.309
     - 0.210, 0.043, 0.307
     - a different draw
   * - ``inl_mc`` at ``ff_hot_lv``, same figures (LSB)
     - 0.448, 0.024, 0.496
     - 0.454, 0.027, 0.520
     - a different draw
   * - ``iref`` at ``ss_cold`` (µA)
     - 124.07
     - 122.34
     - −1.7 µA
   * - ``noise`` and the faults' figures
     - 26.4 nV/rtHz, 0.723 LSB, 1.896 LSB, 361.8 ns, 0
     - the same
     - none

Every static figure is unchanged. In the timing run of Run count and time, the 256 OUT values of ``static`` at ``tt`` on the predecoded netlist with KLU equal those of the old netlist and deck at every printed digit.
The kit draws each device's mismatch in netlist order, and the decoder comes before the switches and the fine string, so a sample of the new netlist is another draw of the strings and switches than the sample of the same seed before.
The decoders' own mismatch cannot move OUT, whose gates sit at the rails in every code, so the two sets of 30 samples are compared by their spread. At ``ff_hot_lv`` the means differ by 0.006 LSB, about one standard error of the difference.

Settling got worse, by up to 0.07 ns, at the cold slow corners, and better by up to 0.13 ns at the others. The worst step is 255 to 119 at ``ss_cold_rc`` in both netlists.
A scratch transient of that step alone, with both netlists and the decoder nodes measured by ngspice ``meas`` (not a bench of this repository), puts every decoder edge of the predecoded netlist 95 to 290 ps earlier. The deselect edges move most, so the old and new fine taps now conduct together for 118 ps instead of 299 ps (50 % points of GN), and the new netlist's OUT lags by 0.6 LSB at 7 ns and its distance from the final value stays 0.15 to 0.2 % larger from 20 ns on (the ``settle_255_119.dat`` waves of the two runs). That overlap is the one change of timing that the probe found, but it did not measure how much of the 0.07 ns comes from it.
A run of the settle deck at reltol = 1e-5 and a 0.25 ns step on both netlists read 196.871 and 196.929 ns, so the difference is larger than the deck's own error.

GN drive of the slice
~~~~~~~~~~~~~~~~~~~~~

The issue asked that no figure get worse, so the slice was sized again on the design with R_C = 1071.9 Ω.
Scratch runs of ``tb/settle.sp`` as signoff writes it (each corner's model sections, temperature and VDD; one thread a run; not a bench of this repository) on 2026-12-26 compared netlists of that design: the one before predecoding (``bohtap netlist`` of commit a86fd28 on ``design/dac8.toml``), the predecoded one of commit 47584c2, and six copies of the latter with the slice's two inverters resized, at ``tt``, ``ss_cold``, ``ss_cold_rc`` and ``ff_cold`` first.
A slice whose GN inverter has twice the widths (NMOS 2 µm, PMOS 4 µm) settled faster than the netlist before predecoding at every corner, with VREFL at 0 V and at 50 mV:

.. list-table:: t_settle_ns, scratch runs of 2026-12-26
   :header-rows: 1

   * - corner
     - before predecoding
     - predecoded, ``inv`` to GN
     - predecoded, ``inv2`` to GN
   * - ``tt``
     - 140.795
     - 140.724
     - 140.636
   * - ``ss_cold``
     - 147.163
     - 147.204
     - 147.045
   * - ``ss_cold_rc``
     - 201.227
     - 201.287
     - 201.120
   * - ``ss_hot``
     - 182.856
     - 182.835
     - 182.686
   * - ``ff_cold``
     - 111.451
     - 111.305
     - 111.296
   * - ``ff_hot_lv``
     - 169.720
     - 169.636
     - 169.577
   * - ``tt``, VREFL 50 mV
     - 141.350
     - 141.280
     - 141.191
   * - ``ss_cold``, VREFL 50 mV
     - 147.649
     - 147.695
     - 147.524
   * - ``ss_cold_rc``, VREFL 50 mV
     - 201.767
     - 201.815
     - 201.638
   * - ``ss_hot``, VREFL 50 mV
     - 183.373
     - 183.369
     - 183.219
   * - ``ff_cold``, VREFL 50 mV
     - 111.662
     - 111.518
     - 111.506
   * - ``ff_hot_lv``, VREFL 50 mV
     - 169.896
     - 169.812
     - 169.751

GN drives the gates of the switches, up to a 32 µm transmission gate in the coarse bank, so a larger last inverter is the usual remedy and speeds both edges.
Against the netlist before predecoding at those four corners, a skewed pair (the first inverter's NMOS 2 µm, the GN inverter NMOS 1 µm and PMOS 4 µm) gained 0.16 to 0.19 ns but needs two new cells, and both inverters at 2 and 4 µm gained 0.11 to 0.16 ns, no more than the GN inverter alone.
Slices with only a weaker GN pull-down (NMOS 0.5 or 0.3 µm, for a longer overlap of the old and new taps) ranged from 0.019 ns slower to 0.034 ns faster at the two cold slow corners, so the overlap alone does not account for the loss.
So each slice now drives GN with ``inv2``, an inverter at twice the widths of ``inv``, the most the gate row holds (commit e1bd5db).
It is drawn in the same row plan, so ``dec_slice`` keeps its footprint, and ``inv2`` is in signoff's library, clean in DRC, LVS and extraction.
In the signoff run of the clean-clone CI run at commit e1bd5db, ``settle`` and ``settle_vrefl`` read the times of the last column at every corner, to the printed digits, and no other row's figure moved except the VREF current, whose worst fell from 127.0 to 121.2 µA while ``tt`` and ``ff_cold`` rose by 0.13 and 0.23 µA against the run at commit b89cab4 (The VREF current).

The VREF current of the same netlists was run the same way, ``tb/iref.sp`` with each corner's header (a scratch run of the ``inv2`` netlist at ``ss_cold`` read 121.151 µA, as signoff does):

.. list-table:: iref_max_ua, µA
   :header-rows: 1

   * - corner
     - before predecoding, scratch run of 2026-12-26
     - predecoded, ``inv2`` to GN, signoff at e1bd5db
   * - ``tt``
     - 90.48
     - 90.59
   * - ``ss_cold``
     - 131.40
     - 121.15
   * - ``ss_cold_rc``
     - 120.01
     - 108.35
   * - ``ss_hot``
     - 72.59
     - 72.59
   * - ``ff_cold``
     - 104.17
     - 104.39
   * - ``ff_hot_lv``
     - 81.07
     - 81.07

The row's worst falls by 10.2 µA. At ``tt`` and ``ff_cold`` the current rises by 0.11 and 0.23 µA, 0.1 and 0.2 %, where it stays 59 and 46 µA under the limit; those two corner figures are worse, and the row's figure is not.
Noise was not run on the netlist before predecoding of this design; on the design with R_C = 942.3 Ω predecoding left it unchanged (the table above).

Figures against the predictions
-------------------------------

Each cell gives the bench figure and, in parentheses, the sizer's prediction at VREFL = 0 V where the report gives one for it.
The sizer's settling figure is that of its slowest step, which need not be one of the bench's 12.

.. list-table::
   :header-rows: 1

   * - row (limit)
     - ``tt``
     - ``ss_cold``
     - ``ss_cold_rc``
     - ``ss_hot``
     - ``ff_cold``
     - ``ff_hot_lv``
   * - dnl, LSB (0.5)
     - 0.264 (0.264)
     - 0.254 (0.296 at 50 mV)
     - 0.146 (0.181 at 50 mV)
     - 0.217 (0.217 at 50 mV)
     - 0.283 (0.283)
     - 0.290 (0.288)
   * - carry_dnl, LSB (0.5)
     - 0.264, node 8
     - 0.254, node 12
     - 0.146, node 12
     - 0.217, node 8
     - 0.283, node 8
     - 0.290, node 8
   * - inl, LSB (1)
     - 0.166 (0.166)
     - 0.199 (0.205 at 50 mV)
     - 0.118 (0.118)
     - 0.175 (0.155)
     - 0.166 (0.165)
     - 0.459 (0.482)
   * - monotonic (1)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - noise, nV/√Hz (40)
     - 20.7 (20.3)
     - 22.1 (20.1 at 50 mV)
     - 23.1 (21.3 at 50 mV)
     - 26.5 (25.2)
     - 17.1 (17.0)
     - 24.8 (24.1)
   * - settle, ns (300)
     - 140.6 (144.5 at 25 mV)
     - 147.0 (174.3 at 50 mV)
     - 201.1 (198.5 at 50 mV)
     - 182.7 (170.5)
     - 111.3 (123.0 at 50 mV)
     - 169.6 (156.5 at 25 mV)
   * - iref, µA (150)
     - 90.6 (90.6)
     - 121.2 (121.2)
     - 108.4 (108.4)
     - 72.6 (72.5)
     - 104.4 (104.4)
     - 81.1 (79.7)

The sizer's DNL at the slow corners is its worst over VREFL up to 50 mV, while the benches run at VREFL = 0 V, so the two are not the same point there.
At VREFL = 0 V the measured carry DNL sits on the node the sizer names (node 8 at ``tt``, ``ss_hot``, ``ff_cold`` and ``ff_hot_lv``, node 12 at both cold slow corners).
Leakage at ``ff_hot_lv`` moves the worst INL to code 13 (code 12 in the model), and the bench reads 0.459 LSB where the model gives 0.482 LSB.

With mismatch, the worst INL of the 30 samples is 0.296 LSB at ``tt`` (sample 16) and 0.529 LSB at ``ff_hot_lv`` (sample 5), and every sample is monotonic.
The sizer's bound of INL plus 4 sigma is 0.511 and 0.827 LSB there, so 30 samples stay inside it as they should.

VREFL at 50 mV
--------------

The sizer holds its margins for VREFL from 0 V to 50 mV, so ``static``, ``carry``, ``noise`` and ``settle`` run a second time at every corner with VREFL = 50 mV, as the rows ``dnl_vrefl``, ``inl_vrefl``, ``monotonic_vrefl``, ``carry_dnl_vrefl``, ``noise_vrefl`` and ``settle_vrefl`` of ``signoff/dac8.toml``.
They carry the specification's limits. The decks take VREFL as the parameter ``vrefl``, 0 V unless a row sets it.
The figures below come from the same signoff run, whose VREFL rows run the four benches at 50 mV. Each cell gives the figure at 50 mV and, in parentheses, the sizer's prediction at 50 mV from ``design/dac8.report``.

.. list-table::
   :header-rows: 1

   * - row (limit)
     - ``tt``
     - ``ss_cold``
     - ``ss_cold_rc``
     - ``ss_hot``
     - ``ff_cold``
     - ``ff_hot_lv``
   * - dnl_vrefl, LSB (0.5)
     - 0.260
     - 0.290 (0.296)
     - 0.176 (0.181)
     - 0.219 (0.217)
     - 0.282
     - 0.289
   * - carry_dnl_vrefl, LSB (0.5)
     - 0.260, node 8
     - 0.290, node 5
     - 0.176, node 5
     - 0.219, node 8
     - 0.282, node 8
     - 0.289, node 8
   * - inl_vrefl, LSB (1)
     - 0.158
     - 0.203 (0.205)
     - 0.116
     - 0.170
     - 0.161
     - 0.261
   * - monotonic_vrefl (1)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - noise_vrefl, nV/√Hz (40)
     - 20.7
     - 21.9 (20.1)
     - 23.0 (21.3)
     - 26.5
     - 17.0
     - 24.8
   * - settle_vrefl, ns (300)
     - 141.2
     - 147.5 (174.3)
     - 201.6 (198.5)
     - 183.2
     - 111.5 (123.0)
     - 169.8

At the cold slow corners the worst carry moves from node 12 to node 5 when VREFL rises, as the sizer predicts, and the figure at ``ss_cold`` (0.290 LSB) equals the largest DNL of any bench, 0.290 LSB at ``ff_hot_lv``.
At ``ff_hot_lv`` the worst INL falls from 0.459 LSB at code 13 to 0.261 LSB at code 143. Code 13 is set by the leakage of the open bottom-bus switches into VREFL, and the sizer also gives its largest INL there at 0 V, but the leakage term at 50 mV was not split out in these runs.
Where no prediction is given, the sizer's worst point at that corner lies at another VREFL.

The VREF current
----------------

At every code the current is that of the coarse string with the fine string across one segment, and it agrees with the model (70.1 µA at ``tt``, 78.1 µA at ``ff_cold`` and ``ss_cold``).
The ramps add two terms:

- While VDD passes mid-rail, the input of a selected PMOS gate driver sits between VSS and VREFH and both of its devices conduct. With one coarse and one fine slice selected this is about 16 µA at ``ff_cold``.
- VREF present with VDD at 0 V leaves OUT floating at the balance of the open switches' leakage. At code 255 the switches turn on at once when VDD reaches about 0.48 V, and the 1 pF load charges from there to about 1.197 V through the string. At ``ss_cold`` this adds about 43 µA for some tens of nanoseconds (49 µA while ``inv`` drove GN), and it sets the row's worst figure.

The ramp at code 0 draws no load current from VREFH, because OUT falls there.
The sizer carries both terms as measured (see The coarse unit and the VREF current in Sizing of dac8). ``make ramp`` runs this deck at every corner, and each table it writes gives the terms of its corner. These are from ``make ramp`` on the netlist of commit e1bd5db, where each decoder slice drives GN with ``inv2``:

.. list-table::
   :header-rows: 1

   * - corner
     - at a code, µA
     - VDD ramp at code 0 / 128 / 255, µA
     - VREF ramp, µA
   * - ``tt``
     - 70.1
     - 81.2 / 81.0 / 90.6
     - 70.2
   * - ``ss_cold``
     - 78.1
     - 86.7 / 84.7 / 121.2
     - 84.7
   * - ``ss_cold_rc``
     - 64.3
     - 72.9 / 70.9 / 108.4
     - 70.8
   * - ``ss_hot``
     - 63.0
     - 71.7 / 71.3 / 72.6
     - 63.0
   * - ``ff_cold``
     - 78.1
     - 94.1 / 93.8 / 104.4
     - 78.2
   * - ``ff_hot_lv``
     - 64.9
     - 80.6 / 79.8 / 81.1
     - 64.3

With R_C = 1071.9 Ω the worst is 121.2 µA at ``ss_cold``, 19.2 % below the limit of 150 µA and inside the sizer's bound of 127.5 µA.
These figures hold for VDD ramping from 0 V in 10 µs. A faster ramp closes the switches faster and draws more, and a 1 µs ramp fails the limit at ``ss_cold``, ``ss_cold_rc`` and ``ff_cold``.
On the netlist of commit b89cab4, with ``inv`` driving GN, the same run read 127.0 µA there and 114.5 µA at ``ss_cold_rc``. The larger driver lowers the load's term at the cold slow corners by about 6 µA, raises ``tt`` and ``ff_cold`` by 0.13 and 0.23 µA, and moves ``ss_hot`` and ``ff_hot_lv`` by less than 0.01 µA.

Time step of the ramps
~~~~~~~~~~~~~~~~~~~~~~

The load's current peak as the switches close lasts some tens of nanoseconds, and the ramps first stepped at ngspice's own limit, which is the 10 ns print step of ``tran 10n 12u``.
Signoff's run folders of ``iref`` at ``ss_cold`` and ``ff_cold`` from the clean-clone CI run at commit 92c84e5 (R_C = 942.3 Ω) were run again with the limit of both ``tran`` lines set to 2, 1 and 0.5 ns, eight runs at once on a shared machine:

.. list-table::
   :header-rows: 1

   * - largest step
     - ``ss_cold``, VDD ramp at code 255, µA
     - ``ff_cold``, the same, µA
     - run time at ``ss_cold``, s
   * - 10 ns
     - 122.34
     - 114.07
     - 69
   * - 2 ns
     - 137.87
     - 114.78
     - 174
   * - 1 ns
     - 138.03
     - 114.78
     - 300
   * - 0.5 ns
     - 138.04
     - 114.78
     - 565

At 10 ns the figure at ``ss_cold`` was 11 % low, and the sizer's 15 % margin held on it. The codes' currents, the ramps at codes 0 and 128 and the VREF ramp moved by less than 0.25 µA.
The deck now steps at most 2 ns, 0.12 % under the figure at 0.5 ns, at about 2.5 times the run time of the old deck (15.4 CPU-minutes for the six runs of a signoff, 4.7 before).
With the new terms no coarse unit up to 7.5 um met the sizer's bound, and the design was re-sized to an 8 um unit (Sizing of dac8, The coarse unit and the VREF current).
The first design, with R_C = 747.9 Ω, had read 143.3 µA at ``ss_cold`` at the 10 ns step, and the 145.8 µA that the same deck read before the strings' dummy resistors entered its netlist was taken then for numerical scatter. An under-resolved peak would scatter so, but the first design was not run again at 2 ns.

Start of the load
~~~~~~~~~~~~~~~~~

The bench starts each ramp from the operating point at VDD = 0 V, where OUT floats at the balance of leakage (0.92 V at ``ss_cold`` in the study below, 0.83 V while ``inv`` drove GN). Only at ``ss_cold`` and ``ss_cold_rc`` does ngspice reach that point through its transient fallback, which signoff notes.
OUT comes to the balance slowly at the cold corners. A scratch transient of 1 ms with VDD at 0 V and OUT starting at 0 V (on the design with R_C = 942.3 Ω, not a bench of this repository) saw OUT rise by 69 mV at ``ss_cold`` and 158 mV at ``tt``, and reach the balance within the 1 ms at ``ff_hot_lv``.
A load whose charge has not leaked up, for instance when VREF arrives shortly before VDD, starts lower.

``make iref-start`` runs ``tb/iref_start.sp`` at every corner from three starts of the load: the balance, as the bench does, 0 V and VREF, each set by an ``.ic`` on OUT for the operating point alone. Each run ramps VDD at code 255 as the bench does, and then steps the code from 0 to 255 at full VDD with 1 ns edges.
The deck integrates with Gear, because after the abrupt step of a discharged load the trapezoidal rule rang and read 204 µA at ``ss_cold``, against 196 µA with Gear at 2 and 0.5 ns.
The run that ended at 06:37 UTC on 2026-12-26, with the deck of commit 42471dc, unchanged since, on the netlist of commit e1bd5db (18 runs, 18.5 CPU-minutes while a CI run shared the machine) read, with the largest of the three code steps in the last column:

.. list-table::
   :header-rows: 1

   * - corner
     - VDD ramp from the balance, µA (OUT at the start)
     - from 0 V, µA
     - from VREF, µA
     - step from code 0 to 255, µA
   * - ``tt``
     - 90.6 (0.833 V)
     - 105.8
     - 81.3
     - 677
   * - ``ss_cold``
     - 120.7 (0.924 V)
     - 190.7
     - 94.3
     - 528
   * - ``ss_cold_rc``
     - 108.1 (0.925 V)
     - 174.7
     - 79.7
     - 500
   * - ``ss_hot``
     - 72.6 (1.127 V)
     - 90.8
     - 71.9
     - 453
   * - ``ff_cold``
     - 104.4 (0.850 V)
     - 122.0
     - 95.3
     - 969
   * - ``ff_hot_lv``
     - 81.1 (1.050 V)
     - 89.9
     - 81.1
     - 629

From the balance the study agrees with ``make ramp`` on the same netlist within 0.2 µA except at the two cold slow corners, where the fallback's balance differs between the runs (120.7 against 121.2 µA at ``ss_cold``, 108.1 against 108.4 µA at ``ss_cold_rc``).
From a discharged load the VDD ramp draws 190.7 µA at ``ss_cold`` and 174.7 µA at ``ss_cold_rc``, past the limit of 150 µA, and stays under it at the other four corners. On the netlist of commit b89cab4, with ``inv`` driving GN, the run of 04:28 UTC read 195.4 and 180.3 µA there.
This is not met, and it stands open as review row VC2 and as ``bohtap:iref:discharged_load`` in ``signoff/pending``. The ``iref`` row as signoff runs it keeps the bench's start.
For scale, a step from code 0 to 255 at full VDD draws 453 to 969 µA from VREFH for a few nanoseconds at every corner, while the load takes its 1.2 pC. The row does not count code steps.
The excess charge that the deck also prints is compared in ``tests/agreement/test_iref_start.py`` with the charge of a stand-in divider worked out from its values: VREFH gives half of 1 pF × 0.6 V, 0.30 pC, and the deck reads 0.301 pC. On the netlist the step from code 0 takes 1.32 to 1.58 pC, the 1.2 pC of the load and the charge of the switches and buses.

The PMOS gate driver
--------------------

``inv_ref`` is 1/0.5 um NMOS and 0.3/0.5 um PMOS, one channel length for both devices as the pair cell draws them.
While VDD passes mid-rail during the ramp of ``iref``, the input of a selected driver sits between VSS and VREFH and both devices conduct, so the weak PMOS keeps that current small.
The first driver had a 2/0.13 um PMOS and was weakened for its through-current in the ramp.
A slower pull-up only delays the turn-off of the old switch, and every corner meets the ``settle`` row with this driver (see the table above).
The sizes were chosen from ngspice runs of the driver alone that no deck or test of the project repeats, so their figures are not given here.

Hand calculations
-----------------

- Codes 0 and 255 give an LSB of 4690.8 µV at ``tt``. 16·R_C is 17 150 Ω, and the fine string across one segment (about 62 kΩ with its end resistors and switches) brings it to about 17 132 Ω, so 1.2 V draws 70.04 µA, and the bench reads 70.05 µA at a code.
- The noise at code 136 at ``tt`` is 20.66 nV/√Hz at 1 kHz. Rout there is 21 591 Ω in ngspice (21 588 Ω by the model), so its thermal noise √(4kT·R) at 27 °C is 18.92 nV/√Hz. The rest, √(20.66² − 18.92²) = 8.30 nV/√Hz, is the flicker of the rppd units. The noise and the two Rout figures are those of ``test_noise`` and ``test_rout`` in the agreement suite's run given in Agreement of the model with ngspice, at commit b89cab4.
- Settling at ``ss_cold_rc`` is 201.1 ns against the distributed RC model's 198.5 ns, and ``bohtap measure settle`` agrees with τ·ln(ΔV / 0.5 LSB) within 1 % on single-pole waves (``settling_of_a_single_pole``).

Faults
------

Each fault is a patch in ``tests/faults/`` that signoff plants in a copy of the project, followed by ``make netlist``.

.. list-table::
   :header-rows: 1

   * - fault
     - row
     - caught with
   * - ``rle_short``, both end resistors a 1 mΩ short
     - ``carry_dnl``
     - 0.690 LSB at ``ff_cold``, outside the limit at 4 of 6 corners (0.450 LSB at ``ss_cold``, 0.497 LSB at ``ss_cold_rc``)
   * - ``tree_swap``, D0 and D1 exchanged at the fine select
     - ``monotonic``
     - 0 at all 6 corners
   * - ``switch_quarter_dnl``, every switch width divided by 4
     - ``dnl``
     - 1.89 LSB at ``ss_cold``, outside at all 6 corners
   * - ``switch_quarter_settle``, the same patch
     - ``settle``
     - 365.1 ns at ``ss_cold_rc``, outside at that corner only (114 to 365 ns)

The quarter-width switches load the nodes less, and they miss the settling limit only at ``ss_cold_rc``.
Eq. 13 gives (2·Ron + R_C)/R_F − 1 ≈ −0.63 LSB for the shorted end resistors, taking Ron as 200 Ω.
The netlist of ``rle_short`` is the one that the agreement suite simulates for its copy ``rle_zero``, whose fine string also ends in 1 mΩ links. The two differ only in an ``rle`` subcircuit that nothing places.
The suite's ``carry`` run of that copy at ``tt`` reads −0.659 LSB at node 8, against −0.672 LSB from Eq. 13 in ``bohtap predict`` (``test_carry``), and signoff's run of the fault at ``tt`` reads the same 0.659 LSB.
On the tree copy ``tests/cases/design/tree.toml`` the suite runs ``static`` at ``tt`` with and without ``tree_swap`` (``test_tree_swap_breaks_monotonicity_of_the_tree``).
The copy reads monotonic 0 with the patch and 1 without it, so the patch acts in both select styles.
The carry figures come from ``make test`` in the clean-clone CI run at commit b89cab4, and the fault figures from its signoff run. The tree test runs in ``make test`` and not in signoff.

Run count and time
------------------

One ``signoff run`` makes 114 bench runs and 24 fault runs, 138 ngspice runs in all, each single-threaded in its own folder:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU-minutes at a86fd28
     - CPU-minutes at 138e075
     - CPU-minutes at b89cab4
     - CPU-minutes at e1bd5db and at 0162467
   * - ``static``
     - 6 corners, 6 at VREFL = 50 mV and 60 samples, and 12 for two faults
     - 162.5
     - 79.2
     - 70.8
     - 71.5 and 87.9
   * - ``carry``
     - 6 and 6 at 50 mV, and 6 for a fault
     - 5.6
     - 2.9
     - 3.0
     - 3.0 and 3.7
   * - ``noise``
     - 6 and 6 at 50 mV
     - 1.0
     - 0.8
     - 1.1
     - 1.0 and 1.2
   * - ``settle``
     - 6 and 6 at 50 mV, and 6 for a fault
     - 30.1
     - 16.4
     - 17.1
     - 16.9 and 21.9
   * - ``iref``
     - 6
     - 7.7
     - 4.7
     - 15.4
     - 15.6 and 17.9
   * - all
     - 138
     - 206.9
     - 104.0
     - 107.3
     - 108.0 and 132.6

Each figure is the sum over the runs of the time from the deck's ``run.sp`` being written to the last file written in its folder, read from ``build/signoff/dac8`` of the clean-clone CI runs at those commits.
The shell's ``times`` before and after the signoff run of ``.ci/run`` gives 104.7 CPU-minutes of user and system time for the 138e075 run, 109.4 for the b89cab4 run, and 110.4 and 135.6 for the runs at e1bd5db and 0162467, within 2.5 % of the sums.
At b89cab4 the ramps of ``iref`` step at most 2 ns (The VREF current), which adds about 11 CPU-minutes, and the coarse unit is 8 um. The machine was shared in each of these runs, so a difference of a few CPU-minutes in ``static`` is not a change of the deck.
The 60 Monte Carlo samples of ``static`` take about 61 s each, so they hold 61 of the 104 CPU-minutes (123 of 207 before).
The runs at e1bd5db and 0162467 made the same 138 runs of the same decks on the same netlist, since 0162467 changed only documents, and ngspice does the same work in both. The first shared the machine with ``make iref-start`` and ``make crossings`` of this issue, and the second had it to itself as far as this sandbox shows, yet the second took 23 % more CPU time. The host is shared beyond what its counters here show, so a single run's CPU-minutes are good to about a quarter.
In the run at 0162467 the 60 samples held 65.1 of the 132.6 CPU-minutes: 42.3 for the 30 at ``tt`` (median 85 s against 55 s for the run at ``tt`` without mismatch, as mismatch runs fall back to gmin stepping more often; Fewer points a code) and 22.8 for the 30 at ``ff_hot_lv`` (median 41 s).

The two changes act on different parts of a run.
KLU and a plot of OUT alone make ``static`` 0.74 times as long on the old netlist (Solver and saved vectors).
Predecoding then removes 192 of the 704 transistors, whose PSP103 evaluation is most of an operating point, and ``static`` at ``tt`` ran in 48.2 s of CPU against 88.9 s for the old deck on the old netlist (``farm-bench``, two pairs, median ratio 0.54, on 2026-12-25 with the machine shared).

.. list-table::
   :header-rows: 1

   * - 
     - a86fd28
     - 138e075
     - b89cab4
     - e1bd5db and 0162467
   * - signoff on 8 cores (benches, faults, DRC, LVS and extraction)
     - 1344 s, 335 s and 77 s, 29.3 minutes
     - 676 s, 204 s and 52 s, 15.5 minutes
     - 704 s, 202 s and 43 s, 15.8 minutes
     - 710 s, 210 s and 48 s, 16.1 minutes; 873 s, 272 s and 56 s, 20.0 minutes
   * - whole CI on 8 cores
     - 2210 s, 36.8 minutes
     - 1369 s, 22.8 minutes
     - 1523 s, 25.4 minutes
     - 1870 s, 31.2 minutes; 1879 s, 31.3 minutes
   * - CPU-minutes of CI before signoff (tests, ``make ramp``, ``make design``)
     - not measured
     - 45.0
     - 55.5
     - 65.1 and 66.5
   * - signoff on 2 cores, estimate
     - about 105 minutes
     - about 53 minutes
     - about 55 minutes
     - about 55 and 68 minutes
   * - whole CI on 2 cores, estimate
     - past 2 hours
     - about 75 minutes
     - about 85 minutes
     - about 88 and 101 minutes

The 2-core estimates divide the CPU-minutes by two, which holds because the 138 runs are independent and the longest took 155 s (184 s at b89cab4, 160 and 190 s at e1bd5db and 0162467), and add the rest of CI at its CPU-minutes over two.
CI on 8 cores ends well within its 60 minutes. A whole signoff on the schematic is 108 to 133 CPU-minutes in the two latest runs against the aim of 80 CPU-minutes for a signoff that also holds the extracted netlist, its fault copies' builds and their extractions, so CI on 2 cores would still take longer than 60 minutes (``bohtap:runs:budget`` in ``signoff/pending``).
No row, corner or sample was dropped. The extracted ``static`` and ``settle`` are timed once the layout of dac8 exists, before ``parasitics = "rc"`` is set for the whole.

Outside signoff, CI runs ``make ramp`` before ``make design``, six runs of the ``iref`` deck, one a corner, about 17 CPU-minutes with the 2 ns step (5 before), and the sizer's own run stays near 20 CPU-minutes.

