Benches of dac8
===============

The dac8 netlist is written by ``bohtap netlist`` from ``design/dac8.toml`` and measured by the five decks in ``tb/``, which signoff runs at the six corners of the specification.
Until the layout exists signoff holds every row to the schematic, so the figures below are schematic figures.
They come from ``signoff run signoff/dac8.toml`` (signoff 1.6c, 8 cores) of 2026-12-25 on the tree committed with this note, which ended SIGNOFF OPEN with every row met on the schematic and open only for the missing layout. The predictions are from ``design/dac8.report`` of the same tree.

Decks
-----

- ``static`` visits all 256 codes in one DC sweep in Gray order at reltol = 1e-7 and writes OUT to ``static.dat``. The flipping bit passes through seven points near the logic threshold, because ngspice finds no Newton solution of the PSP103 gates across a whole step and would fall back to gmin stepping at every code. ``bohtap measure static`` fits the end points and prints INL, DNL and monotonicity.
- ``carry`` runs the same way over codes 0, 255 and each 16k−1 and 16k, and ``bohtap measure carry`` prints the worst of the 15 major-carry steps.
- ``noise`` runs ``.noise`` at codes 128, 119, 120, 135 and 136 and prints the worst density at 1 kHz.
- ``settle`` drives the 12 steps of the specification with 1 ns edges from VDD-level sources. The start and final values of each step and the LSB come from operating points at reltol = 1e-7 at the same corner, and ``bohtap measure settle`` takes the last time OUT leaves ±0.5 LSB of the final value, from the 50 % point of the edge. The measure refuses a list that lacks one of the 12 steps, a step whose two operating points lie less than 0.5 LSB apart, and a wave whose first sample (before the edge) is more than 0.5 LSB from the start value or whose last is more than 0.5 LSB from the final value, so that a flat wave cannot read 0 ns. The swing is not held to the codes' distance, because the quarter-width switches of ``switch_quarter_settle`` read a DNL of 1.8 LSB and must still be measured.
- ``iref`` reads the current from VREFH at codes 0, 127, 128, 255 and every carry, ramps VDD from 0 V to the corner's supply in 10 µs with VREF present at codes 0, 128 and 255, and ramps VREF in 10 µs with VDD at 0 V. It prints the largest current of all of them.

Every deck drives OUT into a 1 pF ``cap_cmim``, and every code reaches the switches through the decoders.

``noise`` and ``iref`` print no figure when a run is broken. They stop with an ``error:`` line and exit status 1 when an analysis gives no result, a sweep or ramp ends short, or a density or current is not finite. Each starts its worst from the first value that it reads, because ngspice takes every comparison with NaN as false.
The agreement suite runs both decks at ``tt`` on a stand-in ``dac8`` of three rppd resistors, with planted NaN, failed analyses and unequal values (``tests/agreement/test_decks.py``).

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
     - 0.249 (0.249)
     - 0.204 (0.290 at 50 mV)
     - 0.104 (0.177 at 50 mV)
     - 0.194 (0.195 at 50 mV)
     - 0.271 (0.271)
     - 0.275 (0.274)
   * - carry_dnl, LSB (0.5)
     - 0.249, node 8
     - 0.204, node 13
     - 0.104, node 13
     - 0.194, node 8
     - 0.271, node 8
     - 0.275, node 8
   * - inl, LSB (1)
     - 0.163 (0.163)
     - 0.216 (0.216)
     - 0.126 (0.127)
     - 0.178 (0.177)
     - 0.162 (0.162)
     - 0.461 (0.480)
   * - monotonic (1)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - noise, nV/√Hz (40)
     - 19.9 (19.5)
     - 21.7 (19.6 at 50 mV)
     - 22.6 (20.7 at 50 mV)
     - 25.4 (24.1)
     - 16.6 (16.5)
     - 23.6 (22.9)
   * - settle, ns (300)
     - 119.1 (123.5 at 25 mV)
     - 129.9 (155.8 at 50 mV)
     - 176.4 (175.8 at 50 mV)
     - 156.8 (146.8)
     - 93.5 (106.0 at 50 mV)
     - 143.5 (134.0)
   * - iref, µA (150)
     - 120.6 (100.4)
     - 145.8 (111.6)
     - 122.4 (92.2)
     - 100.0 (90.2)
     - 137.0 (111.6)
     - 108.6 (91.0)

The sizer's DNL at the slow corners is its worst over VREFL up to 50 mV, while the benches run at VREFL = 0 V, so the two are not the same point there.
At VREFL = 0 V the measured carry DNL sits on the node the sizer names (node 8 at ``tt``, ``ss_hot``, ``ff_cold`` and ``ff_hot_lv``, node 13 at both cold slow corners).
Leakage at ``ff_hot_lv`` moves the worst INL to code 13, as predicted, and the bench reads 0.461 LSB where the model gives 0.480 LSB.

With mismatch, the worst INL of the 30 samples is 0.323 LSB at ``tt`` and 0.535 LSB at ``ff_hot_lv`` (sample 23), and every sample is monotonic.
Each rppd instance draws its own mismatch, so the four dummies added with the drawn strings change every sample's draw. The CI run at commit 3af36d6 reads 0.513 LSB as the worst at ``ff_hot_lv`` (sample 23), and every sample is still monotonic.
The sizer's bound of INL plus 4 sigma is 0.571 and 0.889 LSB there, so 30 samples stay inside it as they should.

VREFL at 50 mV
--------------

The sizer holds its margins for VREFL from 0 V to 50 mV, so ``static``, ``carry``, ``noise`` and ``settle`` run a second time at every corner with VREFL = 50 mV, as the rows ``dnl_vrefl``, ``inl_vrefl``, ``monotonic_vrefl``, ``carry_dnl_vrefl``, ``noise_vrefl`` and ``settle_vrefl`` of ``signoff/dac8.toml``.
They carry the specification's limits. The decks take VREFL as the parameter ``vrefl``, 0 V unless a row sets it.
The figures below come from ``signoff sim signoff/dac8.toml BENCH --schematic --samples 0 --at vrefl=0.05`` for each of the four benches on 2026-12-25, on the netlist of this note. Each cell gives the figure at 50 mV and, in parentheses, the sizer's prediction at 50 mV from ``design/dac8.report``.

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
     - 0.244
     - 0.292 (0.290)
     - 0.178 (0.177)
     - 0.196 (0.195)
     - 0.269
     - 0.274
   * - carry_dnl_vrefl, LSB (0.5)
     - 0.244, node 8
     - 0.292, node 7
     - 0.178, node 7
     - 0.196, node 8
     - 0.269, node 8
     - 0.274, node 8
   * - inl_vrefl, LSB (1)
     - 0.153
     - 0.202
     - 0.117
     - 0.171
     - 0.157
     - 0.255
   * - monotonic_vrefl (1)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - noise_vrefl, nV/√Hz (40)
     - 19.8
     - 21.5 (19.6)
     - 22.4 (20.7)
     - 25.4
     - 16.5
     - 23.6
   * - settle_vrefl, ns (300)
     - 119.7
     - 130.5 (155.8)
     - 176.9 (175.8)
     - 157.4
     - 93.7 (106.0)
     - 143.7

At the cold slow corners the worst carry moves from node 13 to node 7 when VREFL rises, as the sizer predicts, and the figure there (0.292 LSB) is the largest DNL of any bench.
At ``ff_hot_lv`` the worst INL falls from 0.461 LSB at code 13 to 0.255 LSB at code 191. Code 13 is set by the leakage of the open bottom-bus switches into VREFL, and the sizer also gives its largest INL there at 0 V, but the leakage term at 50 mV was not split out in these runs.
Where no prediction is given, the sizer's worst point at that corner lies at another VREFL.

The VREF current
----------------

At every code the current is that of the coarse string with the fine string across one segment, and it agrees with the model (100.4 µA at ``tt``, 111.6 µA at ``ff_cold`` and ``ss_cold``).
The ramps add two terms that the sizer does not carry, so its figure is a floor and not a prediction of the row:

- While VDD passes mid-rail, the input of a selected PMOS gate driver sits between VSS and VREFH and both of its devices conduct. With one coarse and one fine slice selected this is about 16 µA at ``ff_cold``.
- VREF present with VDD at 0 V leaves OUT floating at the balance of the open switches' leakage (0.855 V at ``ss_cold``). At code 255 the switches turn on at once when VDD reaches about 0.48 V, and the 1 pF load charges from there to 1.197 V through the string. At ``ss_cold`` this adds about 34 µA for some tens of nanoseconds, and it sets the row's worst figure, 145.8 µA.

The worst figure leaves 4.2 µA to the limit. The load term depends on where OUT floats before VDD arrives, which the operating point at VDD = 0 V decides from leakage alone (signoff notes that this point converged only through ngspice's transient fallback).
The strings' dummy resistors, which tie both heads to VSS and carry no current, entered the netlist later. With nothing else changed the same deck then read 143.3 µA at ``ss_cold`` (``signoff sim signoff/dac8.toml iref --corner ss_cold --schematic`` before and after, and the clean-clone CI run at commit 3af36d6), because the solver takes another path to the point at VDD = 0 V. The figure therefore carries about 2.5 µA of numerical scatter beside its physics.
The ramp at code 0 draws no load current from VREFH, because OUT falls there.

The PMOS gate driver
--------------------

``inv_ref`` is 1/0.5 um NMOS and 0.3/0.5 um PMOS, one channel length for both devices as the pair cell draws them.
While VDD passes mid-rail during the ramp of ``iref``, the input of a selected driver sits between VSS and VREFH and both devices conduct, so the weak PMOS keeps that current small.
The first driver had a 2/0.13 um PMOS and was weakened for its through-current in the ramp.
A slower pull-up only delays the turn-off of the old switch, and every corner meets the ``settle`` row with this driver (see the table above).
The sizes were chosen from ngspice runs of the driver alone that no deck or test of the project repeats, so their figures are not given here.

Checks by hand
--------------

- Codes 0 and 255 give an LSB of 4688.6 µV at ``tt``. The string current of 100.4 µA through 16·R_C = 11 966 Ω, less the fine string across one segment, gives 1.2 V / 11 956 Ω = 100.4 µA, and the bench reads 100.38 µA at a code.
- The noise at code 136 at ``tt`` is 19.86 nV/√Hz at 1 kHz. Rout there is 18 517 Ω in ngspice (18 514 Ω by the model), so its thermal noise √(4kT·R) at 27 °C is 17.52 nV/√Hz. The rest, √(19.86² − 17.52²) = 9.35 nV/√Hz, is the flicker of the rppd units. The noise and the two Rout figures are those of ``test_noise`` and ``test_rout`` in the agreement suite's run given in Agreement of the model with ngspice, Results, and its run of 2026-12-25 at commit efc2c02 reads the same.
- Settling at ``ss_cold_rc`` is 176.4 ns against the distributed RC model's 175.8 ns, and ``bohtap measure settle`` agrees with τ·ln(ΔV / 0.5 LSB) within 1 % on single-pole waves (``settling_of_a_single_pole``).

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
     - 0.741 LSB at ``ff_cold``, outside the limit at 5 of 6 corners (0.4975 LSB at ``ss_cold``)
   * - ``tree_swap``, D0 and D1 exchanged at the fine select
     - ``monotonic``
     - 0 at all 6 corners
   * - ``switch_quarter_dnl``, every switch width divided by 4
     - ``dnl``
     - 1.81 LSB at ``ss_cold``, outside at all 6 corners
   * - ``switch_quarter_settle``, the same patch
     - ``settle``
     - 344.3 ns at ``ss_cold_rc``, outside at that corner only (99 to 344 ns)

The quarter-width switches load the nodes less, and they miss the settling limit only at ``ss_cold_rc``.
Eq. 13 gives about −0.67 LSB for the shorted end resistors, taking Ron as 200 Ω.
The netlist of ``rle_short`` is the one that the agreement suite simulates for its copy ``rle_zero``, whose fine string also ends in 1 mΩ links. The two differ only in an ``rle`` subcircuit that nothing places.
The suite's ``carry`` run of that copy at ``tt`` reads −0.705 LSB at node 8, against −0.717 LSB from ``bohtap predict`` (``test_carry``).
On the tree copy ``tests/cases/design/tree.toml`` the suite runs ``static`` at ``tt`` with and without ``tree_swap`` (``test_tree_swap_breaks_monotonicity_of_the_tree``).
The copy reads monotonic 1 (INL 0.162 LSB) without the patch and 0 (DNL 2.02 LSB at code 122) with it, so the patch acts in both select styles.
These figures come from ``AGREEMENT_WORKERS=2 pytest tests/agreement`` of 2026-12-25 at commit efc2c02. The test runs in ``make test`` and not in signoff.

Run count and time
------------------

One ``signoff run`` makes 114 bench runs and 24 fault runs:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - time of one run at ``ss_cold_rc``, one thread
   * - ``static``
     - 6 corners, 6 at VREFL = 50 mV and 60 samples, and 12 for two faults
     - 124 s (1m47 at ``tt``)
   * - ``carry``
     - 6 and 6 at 50 mV, and 6 for a fault
     - about 22 s
   * - ``noise``
     - 6 and 6 at 50 mV
     - about 8 s
   * - ``settle``
     - 6 and 6 at 50 mV, and 6 for a fault
     - 98 s
   * - ``iref``
     - 6
     - 51 s at ``ff_cold``

The single-run times are those measured before the faults and the VREFL rows were added. The runs at 50 mV add about 23 CPU-minutes to the 175 CPU-minutes of the others, about 200 CPU-minutes in all, or about 25 minutes on this machine's 8 cores when the runs share the cores evenly.
Because that stays under the 40 minutes that signoff is allowed, the VREFL rows hold at every corner rather than only at the corners that bound them.
Before the VREFL rows the run took 25.4 minutes (1186 s of benches and 337 s of faults).
A clean-clone CI run with them (``.ci/run`` at 077bcae on 2026-12-25) took 1395 s of benches and 354 s of faults, about 30 minutes of signoff and 36.7 minutes for the whole of CI, with a Monte Carlo run of ``make mc`` beside it at nice 19.
An earlier run took 2648 s of benches, because that Monte Carlo run had been started in another scheduling group, where nice does not act against CI, and it took about half of the cores.
On 2 cores the whole would take about 100 minutes, past the 40 minutes, so the runs must be cut down before such a machine can hold the budget.
