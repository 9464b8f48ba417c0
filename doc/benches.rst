Benches of dac8
===============

The dac8 netlist is written by ``bohtap netlist`` from ``design/dac8.toml`` and measured by the five decks in ``tb/``, which signoff runs at the six corners of the specification.
Until the layout exists signoff holds every row to the schematic, so the figures below are schematic figures.
They come from ``signoff run signoff/dac8.toml`` (signoff 1.6c, 8 cores) in the clean-clone CI run at commit 4759f97 on 2026-12-25, on the design re-sized with the ramp terms (R_C = 942.3 Ω, R_F = 3999.4 Ω), which ended SIGNOFF OPEN with every row met on the schematic and open only for the missing layout. The predictions are from ``design/dac8.report`` of the same commit.
That netlist had the decoders before predecoding. Predecoded decoders compares every row with the predecoded netlist, on which only ``settle``, ``iref`` and the Monte Carlo draw move.

Decks
-----

- ``static`` visits all 256 codes in one DC sweep in Gray order at reltol = 1e-7 and writes OUT to ``static.dat``. The flipping bit passes through seven points near the logic threshold, because ngspice finds no Newton solution of the PSP103 gates across a whole step and would fall back to gmin stepping at every code. ``bohtap measure static`` fits the end points and prints INL, DNL and monotonicity.
- ``carry`` runs the same way over codes 0, 255 and each 16k−1 and 16k, and ``bohtap measure carry`` prints the worst of the 15 major-carry steps.
- ``noise`` runs ``.noise`` at codes 128, 119, 120, 135 and 136 and prints the worst density at 1 kHz.
- ``settle`` drives the 12 steps of the specification with 1 ns edges from VDD-level sources. The start and final values of each step and the LSB come from operating points at reltol = 1e-7 at the same corner, and ``bohtap measure settle`` takes the last time OUT leaves ±0.5 LSB of the final value, from the 50 % point of the edge. The measure refuses a list that lacks one of the 12 steps, a step whose two operating points lie less than 0.5 LSB apart, and a wave whose first sample (before the edge) is more than 0.5 LSB from the start value or whose last is more than 0.5 LSB from the final value, so that a flat wave cannot read 0 ns. The swing is not held to the codes' distance, because the quarter-width switches of ``switch_quarter_settle`` read a DNL of 1.8 LSB and must still be measured.
- ``iref`` reads the current from VREFH at codes 0, 127, 128, 255 and every carry, ramps VDD from 0 V to the corner's supply in 10 µs with VREF present at codes 0, 128 and 255, and ramps VREF in 10 µs with VDD at 0 V. It prints the largest current of all of them, and writes each code's current and each ramp's largest current to ``ramp.txt``, from which the sizer takes its ramp terms.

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

Predecoded decoders
~~~~~~~~~~~~~~~~~~~

Both 4-to-16 decoders are predecoded: two ``predecoder`` cells take D3 D2 and D1 D0 and each ``dec_slice`` is a NOR2 of one line of each, followed by the same two inverters and ``inv_ref`` as before.
A decoder holds 208 transistors instead of 304, so dac8 holds 512 instead of 704.
The clean-clone CI run at commit 138e075 (decks with KLU and the predecoded netlist) is compared here with the run at commit a86fd28 (the netlist before predecoding, the decks before KLU), row by row and corner by corner.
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

Settling does get worse, by up to 0.07 ns, at the cold slow corners, and better by up to 0.13 ns at the others. The worst step is 255 to 119 at ``ss_cold_rc`` in both netlists.
A scratch transient of that step alone, with both netlists and the decoder nodes measured by ngspice ``meas`` (not a bench of this repository), puts every decoder edge of the predecoded netlist 95 to 290 ps earlier. The deselect edges move most, so the old and new fine taps now conduct together for 118 ps instead of 299 ps (50 % points of GN), and the new netlist's OUT lags by 0.6 LSB at 7 ns and its distance from the final value stays 0.15 to 0.2 % larger from 20 ns on (the ``settle_255_119.dat`` waves of the two runs). That overlap is the one change of timing that the probe found, but it did not measure how much of the 0.07 ns comes from it.
A run of the settle deck at reltol = 1e-5 and a 0.25 ns step on both netlists read 196.871 and 196.929 ns, so the difference is larger than the deck's own error.
The change is 0.04 % of a figure with 103 ns of margin. It is kept, and no faster deselect was designed to restore the overlap.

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
     - 0.263 (0.263)
     - 0.255 (0.296 at 50 mV)
     - 0.147 (0.182 at 50 mV)
     - 0.216 (0.216 at 50 mV)
     - 0.282 (0.282)
     - 0.288 (0.286)
   * - carry_dnl, LSB (0.5)
     - 0.263, node 8
     - 0.255, node 12
     - 0.147, node 12
     - 0.216, node 8
     - 0.282, node 8
     - 0.288, node 8
   * - inl, LSB (1)
     - 0.165 (0.165)
     - 0.200 (0.206 at 50 mV)
     - 0.118 (0.118)
     - 0.168 (0.153)
     - 0.166 (0.165)
     - 0.449 (0.472)
   * - monotonic (1)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - noise, nV/√Hz (40)
     - 20.6 (20.3)
     - 22.1 (20.1 at 50 mV)
     - 23.1 (21.3 at 50 mV)
     - 26.4 (25.1)
     - 17.1 (17.0)
     - 24.7 (24.0)
   * - settle, ns (300)
     - 136.8 (140.8)
     - 144.1 (171.0 at 50 mV)
     - 196.8 (194.5 at 50 mV)
     - 178.2 (166.2)
     - 108.0 (121.2)
     - 165.0 (152.2 at 50 mV)
   * - iref, µA (150)
     - 99.8 (99.8)
     - 124.1 (124.1)
     - 110.5 (110.5)
     - 81.3 (81.2)
     - 114.1 (114.1)
     - 89.8 (88.4)

The sizer's DNL at the slow corners is its worst over VREFL up to 50 mV, while the benches run at VREFL = 0 V, so the two are not the same point there.
At VREFL = 0 V the measured carry DNL sits on the node the sizer names (node 8 at ``tt``, ``ss_hot``, ``ff_cold`` and ``ff_hot_lv``, node 12 at both cold slow corners).
Leakage at ``ff_hot_lv`` moves the worst INL to code 13 (code 12 in the model), and the bench reads 0.449 LSB where the model gives 0.472 LSB.

With mismatch, the worst INL of the 30 samples is 0.309 LSB at ``tt`` (sample 16) and 0.496 LSB at ``ff_hot_lv`` (sample 23), and every sample is monotonic.
The sizer's bound of INL plus 4 sigma is 0.529 and 0.836 LSB there, so 30 samples stay inside it as they should.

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
     - 0.259
     - 0.291 (0.296)
     - 0.177 (0.182)
     - 0.217 (0.216)
     - 0.281
     - 0.287
   * - carry_dnl_vrefl, LSB (0.5)
     - 0.259, node 8
     - 0.291, node 5
     - 0.177, node 5
     - 0.217, node 8
     - 0.281, node 8
     - 0.287, node 8
   * - inl_vrefl, LSB (1)
     - 0.157
     - 0.204 (0.206)
     - 0.116
     - 0.164
     - 0.160
     - 0.252
   * - monotonic_vrefl (1)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - noise_vrefl, nV/√Hz (40)
     - 20.6
     - 21.9 (20.1)
     - 23.0 (21.3)
     - 26.4
     - 17.0
     - 24.7
   * - settle_vrefl, ns (300)
     - 137.3
     - 144.5 (171.0)
     - 197.4 (194.5)
     - 178.7
     - 108.2
     - 165.1 (152.2)

At the cold slow corners the worst carry moves from node 12 to node 5 when VREFL rises, as the sizer predicts, and the figure at ``ss_cold`` (0.291 LSB) is close to the largest DNL of any bench, 0.288 LSB at ``ff_hot_lv``.
At ``ff_hot_lv`` the worst INL falls from 0.449 LSB at code 13 to 0.252 LSB at code 143. Code 13 is set by the leakage of the open bottom-bus switches into VREFL, and the sizer also gives its largest INL there at 0 V, but the leakage term at 50 mV was not split out in these runs.
Where no prediction is given, the sizer's worst point at that corner lies at another VREFL.

The VREF current
----------------

At every code the current is that of the coarse string with the fine string across one segment, and it agrees with the model (79.7 µA at ``tt``, 88.7 µA at ``ff_cold`` and ``ss_cold``).
The ramps add two terms:

- While VDD passes mid-rail, the input of a selected PMOS gate driver sits between VSS and VREFH and both of its devices conduct. With one coarse and one fine slice selected this is about 16 µA at ``ff_cold``.
- VREF present with VDD at 0 V leaves OUT floating at the balance of the open switches' leakage. At code 255 the switches turn on at once when VDD reaches about 0.48 V, and the 1 pF load charges from there to about 1.197 V through the string. At ``ss_cold`` this adds about 35 µA for some tens of nanoseconds, and it sets the row's worst figure.

The ramp at code 0 draws no load current from VREFH, because OUT falls there.
The sizer carries both terms as measured (see The coarse unit and the VREF current in Sizing of dac8). ``make ramp`` runs this deck at every corner, and each table it writes gives the terms of its corner:

.. list-table::
   :header-rows: 1

   * - corner
     - at a code, µA
     - VDD ramp at code 0 / 128 / 255, µA
     - VREF ramp, µA
   * - ``tt``
     - 79.7
     - 90.8 / 90.6 / 99.8
     - 79.9
   * - ``ss_cold``
     - 88.7
     - 97.5 / 95.2 / 124.1
     - 95.2
   * - ``ss_cold_rc``
     - 73.2
     - 82.9 / 79.6 / 110.5
     - 79.4
   * - ``ss_hot``
     - 71.7
     - 80.3 / 79.9 / 81.3
     - 71.8
   * - ``ff_cold``
     - 88.7
     - 104.8 / 104.5 / 114.1
     - 89.0
   * - ``ff_hot_lv``
     - 73.6
     - 89.3 / 88.5 / 89.8
     - 73.0

The table is from the netlist before predecoding. On the predecoded netlist (``make ramp`` in the clean-clone CI run at commit 138e075) the VDD ramp at code 255 reads 122.3 µA at ``ss_cold`` and 106.7 µA at ``ss_cold_rc``, and every other figure moves by less than 0.02 µA. The fall at ``ss_cold`` (1.7 µA) lies within the numerical scatter of the ramp noted below.

The first design, with R_C = 747.9 Ω, read 143.3 µA at ``ss_cold``, 4.5 % below the limit where the sizer had claimed 15 %.
With R_C = 942.3 Ω the worst is 124.1 µA at ``ss_cold``, 17.3 % below the limit of 150 µA and inside the sizer's 15 %.
The load term depends on where OUT floats before VDD arrives, which the operating point at VDD = 0 V decides from leakage alone (signoff notes that this point converged only through ngspice's transient fallback).
The same deck read 145.8 µA and then 143.3 µA on the first design before and after the strings' dummy resistors, which carry no current, entered its netlist, so the ramp figure carries about 2.5 µA of numerical scatter beside its physics. ``make ramp`` and signoff run the same deck in the same order, and the table and signoff's figure agree.

The PMOS gate driver
--------------------

``inv_ref`` is 1/0.5 um NMOS and 0.3/0.5 um PMOS, one channel length for both devices as the pair cell draws them.
While VDD passes mid-rail during the ramp of ``iref``, the input of a selected driver sits between VSS and VREFH and both devices conduct, so the weak PMOS keeps that current small.
The first driver had a 2/0.13 um PMOS and was weakened for its through-current in the ramp.
A slower pull-up only delays the turn-off of the old switch, and every corner meets the ``settle`` row with this driver (see the table above).
The sizes were chosen from ngspice runs of the driver alone that no deck or test of the project repeats, so their figures are not given here.

Checks by hand
--------------

- Codes 0 and 255 give an LSB of 4690.2 µV at ``tt``. 16·R_C is 15 077 Ω, and the fine string across one segment (about 62 kΩ with its end resistors and switches) brings it to about 15 063 Ω, so 1.2 V draws 79.67 µA, and the bench reads 79.68 µA at a code.
- The noise at code 136 at ``tt`` is 20.62 nV/√Hz at 1 kHz. Rout there is 21 140 Ω in ngspice (21 137 Ω by the model), so its thermal noise √(4kT·R) at 27 °C is 18.72 nV/√Hz. The rest, √(20.62² − 18.72²) = 8.64 nV/√Hz, is the flicker of the rppd units. The noise and the two Rout figures are those of ``test_noise`` and ``test_rout`` in the agreement suite's run given in Agreement of the model with ngspice, Results.
- Settling at ``ss_cold_rc`` is 196.8 ns against the distributed RC model's 194.5 ns, and ``bohtap measure settle`` agrees with τ·ln(ΔV / 0.5 LSB) within 1 % on single-pole waves (``settling_of_a_single_pole``).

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
     - 0.723 LSB at ``ff_cold``, outside the limit at 5 of 6 corners (0.482 LSB at ``ss_cold``)
   * - ``tree_swap``, D0 and D1 exchanged at the fine select
     - ``monotonic``
     - 0 at all 6 corners
   * - ``switch_quarter_dnl``, every switch width divided by 4
     - ``dnl``
     - 1.90 LSB at ``ss_cold``, outside at all 6 corners
   * - ``switch_quarter_settle``, the same patch
     - ``settle``
     - 361.8 ns at ``ss_cold_rc``, outside at that corner only (112 to 362 ns)

The quarter-width switches load the nodes less, and they miss the settling limit only at ``ss_cold_rc``.
Eq. 13 gives (2·Ron + R_C)/R_F − 1 ≈ −0.66 LSB for the shorted end resistors, taking Ron as 200 Ω.
The netlist of ``rle_short`` is the one that the agreement suite simulates for its copy ``rle_zero``, whose fine string also ends in 1 mΩ links. The two differ only in an ``rle`` subcircuit that nothing places.
The suite's ``carry`` run of that copy at ``tt`` reads −0.692 LSB at node 8, against −0.704 LSB from Eq. 13 in ``bohtap predict`` (``test_carry``), and signoff's run of the fault at ``tt`` reads the same 0.692 LSB.
On the tree copy ``tests/cases/design/tree.toml`` the suite runs ``static`` at ``tt`` with and without ``tree_swap`` (``test_tree_swap_breaks_monotonicity_of_the_tree``).
The copy reads monotonic 0 with the patch and 1 without it, so the patch acts in both select styles.
The carry figures come from ``make test`` in the clean-clone CI run at commit 4759f97, and the fault figures from its signoff run. The tree test runs in ``make test`` and not in signoff.

Run count and time
------------------

One ``signoff run`` makes 114 bench runs and 24 fault runs, 138 ngspice runs in all, each single-threaded in its own folder:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU-minutes at a86fd28
     - CPU-minutes at 138e075
   * - ``static``
     - 6 corners, 6 at VREFL = 50 mV and 60 samples, and 12 for two faults
     - 162.5
     - 79.2
   * - ``carry``
     - 6 and 6 at 50 mV, and 6 for a fault
     - 5.6
     - 2.9
   * - ``noise``
     - 6 and 6 at 50 mV
     - 1.0
     - 0.8
   * - ``settle``
     - 6 and 6 at 50 mV, and 6 for a fault
     - 30.1
     - 16.4
   * - ``iref``
     - 6
     - 7.7
     - 4.7
   * - all
     - 138
     - 206.9
     - 104.0

Each figure is the sum over the runs of the time from the deck's ``run.sp`` being written to the last file written in its folder, read from ``build/signoff/dac8`` of the clean-clone CI runs at those commits.
The shell's ``times`` before and after the signoff run of ``.ci/run`` gives 104.7 CPU-minutes of user and system time for the 138e075 run, within 1 % of the sum.
The 60 Monte Carlo samples of ``static`` take about 61 s each, so they hold 61 of the 104 CPU-minutes (123 of 207 before).

The two changes act on different parts of a run.
KLU and a plot of OUT alone make ``static`` 0.74 times as long on the old netlist (Solver and saved vectors).
Predecoding then removes 192 of the 704 transistors, whose PSP103 evaluation is most of an operating point, and ``static`` at ``tt`` ran in 48.2 s of CPU against 88.9 s for the old deck on the old netlist (``farm-bench``, two pairs, median ratio 0.54, on 2026-12-25 with the machine shared).

.. list-table::
   :header-rows: 1

   * - 
     - a86fd28
     - 138e075
   * - signoff on 8 cores (benches, faults, DRC, LVS and extraction)
     - 1344 s, 335 s and 77 s, 29.3 minutes
     - 676 s, 204 s and 52 s, 15.5 minutes
   * - whole CI on 8 cores
     - 2210 s, 36.8 minutes
     - 1369 s, 22.8 minutes
   * - CPU-minutes of CI before signoff (tests, ``make ramp``, ``make design``)
     - not measured
     - 45.0
   * - signoff on 2 cores, estimate
     - about 105 minutes
     - about 53 minutes
   * - whole CI on 2 cores, estimate
     - past 2 hours
     - about 75 minutes

The 2-core estimates divide the CPU-minutes by two, which holds because the 138 runs are independent and the longest took 155 s, and add the rest of CI at its CPU-minutes over two.
CI on 8 cores ends well within its 60 minutes. A whole signoff on the schematic is 104 CPU-minutes against the aim of 80 CPU-minutes for a signoff that also holds the extracted netlist, its fault copies' builds and their extractions, so CI on 2 cores would still take longer than 60 minutes (``bohtap:runs:budget`` in ``signoff/pending``).
No row, corner or sample was dropped. The extracted ``static`` and ``settle`` are timed once the layout of dac8 exists, before ``parasitics = "rc"`` is set for the whole.

Outside signoff, CI runs ``make ramp`` before ``make design``, six runs of the ``iref`` deck, one a corner, about 5 CPU-minutes, and the sizer's own run stays near 18 CPU-minutes.

