Design review
=============

This table carries the findings of the review of the plan (Design review of the dac8 plan), the findings after the first sizing and the cases found here, each with the test or run that covers it.
A row stays open until that test or run exists in this repository and passes.
The leaf cells at the design's sizes, the two strings with our own layout rules (The resistor strings), the switch sweep, the error model, the sizer, the dac8 netlist, its five benches and the agreement suite of the model against ngspice (Agreement of the model with ngspice) are built.
The layout of dac8 is not. A row that a bench closes on the schematic says so, and it is checked again on the extracted netlist once the layout exists.
The design was then re-sized for the VREF current (rows BR1 to LR3), and its benches and decoders were made cheaper (LR4). The figures of the rows closed before that are those of the first design, with R_C = 747.9 Ω, where the row does not say otherwise. Every test and run that those rows name passes again on the re-sized design in the clean-clone CI run at commit 4759f97.
The ramps of ``iref`` were then found to step too coarsely (VC1), and the design was re-sized a second time, to R_C = 1071.9 Ω. The rows' tests and runs pass on it in the clean-clone CI run at commit b89cab4, except the planted bug of ``iref_short_ramp``, which no longer applied to the new deck and was written again at the next commit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 20 13

   * - id
     - failing case
     - severity
     - fix, or why there is none
     - test or run
     - state
   * - DR1
     - The settle steps all ended on fine tap 0 or 15, where Rout is only 5 to 8 kΩ. Code 136 sees about 29 kΩ and took 279 to 432 ns from 0 at ``ss_hot``, so a design missing the 300 ns limit could pass.
     - high
     - Steps 0→136, 255→119, 0→120, 255→135, 0→8 and 255→247 are added to ``settle``, and the sizer rates settling at every code.
     - ``settle`` at every corner, and the agreement test on 0→136 against the RC model within 20 %.
     - closed on the schematic: ``settle`` runs the 12 steps at every corner in ``signoff run signoff/dac8.toml`` on the dac8 schematic (see Benches of dac8), the slowest being 255→119 at ``ss_cold_rc`` (176.4 ns). The agreement suite holds 0→136 to the RC model within 20 % at ``tt`` (119.8 ns against 118.0 ns) and ``ss_hot`` (146.8 ns against 156.0 ns), and the patch that doubles every capacitance of the stepped network fails both (Agreement of the model with ngspice, ``make test`` of 2026-12-25).
   * - DR2
     - The Rout check used Eq. 17 to 19 at every code. A correct netlist gives 5 to 28 kΩ at codes 0, 64, 128, 200 and 255 against 29.4 kΩ from Eq. 18, so CI would fail a good design.
     - high
     - Rout(k, j) depends on the code in the model. Eq. 17 to 19 stand only as the maximum at codes 119, 120, 135 and 136, and the noise figure is the worst of codes 128, 119, 120, 135 and 136.
     - Agreement test on Rout at codes 0, 64, 128, 136, 200 and 255 and on noise at 128 and 136, within 10 %. A model patched to use Eq. 18 at code 128 must fail it.
     - closed on the schematic: the agreement suite holds the model's Rout to ngspice's AC current into OUT within 0.1 % at codes 0, 64, 128, 136, 200 and 255 (5842.9 Ω against 5844.4 Ω at code 128) and the noise at codes 128 and 136 within 4.5 % at 100 kHz and 2.5 % at 1 kHz. The patch that puts Eq. 18 at code 128 reads 24 832 Ω there and fails (Agreement of the model with ngspice, ``make test`` of 2026-12-25).
   * - DR3
     - On the design R_LE cancels Ron, so its carry DNL stays within ±0.04 LSB and a 0.05 LSB band accepts a model that counts Ron once instead of twice.
     - medium
     - The carry agreement also runs on copies with R_LE = 0, R_LE doubled and switch widths divided by 4, at 15 % of each copy's value.
     - Agreement test on the copies. A model patched to use 1·Ron must fail a copy.
     - closed on the schematic: the carry agreement runs on ``design/dac8.toml`` (all 15 carries within 0.011 LSB, bound 0.05 LSB) and on the copies ``rle_zero``, ``rle_double`` and ``quarter`` in ``tests/cases/design/`` that bohtap writes netlists for, each within 15 % of its own largest carry. The patch that counts Ron once fails 10 carries on ``rle_zero``, 8 on ``rle_double`` and 14 on ``quarter`` (Agreement of the model with ngspice, ``make test`` of 2026-12-25). Eq. 13 gives −0.37 to −0.72 LSB for ``rle_zero`` and +0.20 to +0.54 LSB for ``rle_double`` on this design, where the plan expected about ±0.75 LSB. Doubling this design's 800 Ω R_LE adds 2 · 800 / 3499 ≈ 0.46 LSB to each carry.
   * - DR4
     - R_LE taken from the mean Ron (105 Ω, with Ron from 24 to 471 Ω) leaves 0.18 LSB at the node-8 carry at ``ss_cold`` with R_F = 4 kΩ.
     - low
     - R_LE comes from a minimax fit over all carries and corners of the nodal solve.
     - Sizer unit test with Ron {24, 105, 471} Ω in both orders.
     - closed: ``dr4_minimax_end_resistor_in_both_orders`` passes, leaving (471 − 24)/R_F in every order.
   * - DR5
     - At ff, 125 °C and VDD = 1.08 V an off PMOS whose gate sits at VDD next to a 1.2 V node conducts (8.1 µA for 32/64 um). The output came out non-monotonic, with INL +3.4 LSB and DNL −2.75 LSB, and no corner of the first table showed it.
     - high
     - PMOS gate drivers and switch NWells are supplied from VREFH, the corner ``ff_hot_lv`` is added and the switch sweep records off conductance at small voltage.
     - ``static`` and ``carry`` at ``ff_hot_lv``.
     - closed on the schematic: ``static`` and ``carry`` at ``ff_hot_lv`` in ``signoff run signoff/dac8.toml`` on the dac8 schematic of 2026-12-25 (see Benches of dac8) give INL 0.461 LSB, DNL 0.275 LSB and a monotonic output, with every PMOS gate driven from VREFH by ``dec_slice``. The layout is not drawn yet.
   * - DR6
     - With VREF present and VDD between 0 and 0.7 V the upper PMOS switches of both buses turn on and short VREFH to VREFL (0.16 mA at 0.7 V, 33 to 53 mA at 0 V through forward-biased NWells).
     - medium
     - The VREFH gate drivers hold every PMOS off while VDD is absent. ``iref`` ramps VDD from 0 V with VREF present and VREF with VDD at 0 V.
     - ``iref`` at every corner.
     - closed on the schematic: ``iref`` ramps VDD from 0 V with VREF present at codes 0, 128 and 255 and ramps VREF with VDD at 0 V, at every corner. The first driver (PMOS 2/0.13 um) let 54 µA per driver cross from VREFH to VSS while VDD passed mid-rail, and the bench drew 151.5 µA at ``tt``, 179.5 µA at ``ff_cold`` and 199.6 µA at ``ff_hot_lv``. With the weak 0.3/0.5 um pull-up the worst is 145.8 µA at ``ss_cold`` (see The PMOS gate driver in Benches of dac8).
   * - DR7
     - Switch capacitance on the coarse nodes, buses and tree is charged through the fine string. At R_F = 6 kΩ no tree size brought 0→136 at ``ss_hot`` below 279 ns, and with a 16/32 um tree the quarter-width fault settled faster than the design.
     - high
     - R_F is searched from 3 to 5 kΩ, settling comes from a distributed RC model with swept capacitances and switches are kept as small as DNL allows. The quarter-width fault entry stays and is listed as a miss if the design does not fail it.
     - Agreement test on settling, and ``settle`` at ``ss_hot`` and ``ss_cold_rc``.
     - closed on the schematic: R_F is searched from 1 to 5 kΩ, ``settle`` passes at every corner (176.4 ns at ``ss_cold_rc``), the quarter-width fault is caught by ``spec:settle`` at ``ss_cold_rc`` (344.3 ns), and the settling agreement holds 0→136 within 1.4 % at ``tt`` and 5.9 % at ``ss_hot`` (see DR1).
   * - DR8
     - At codes 0 to 15 the bottom bus sits at VREFL, and 15 off switches leak out of the coarse nodes. The example sizing gave carry DNL +0.55 LSB and INL 0.63 LSB at ff, 125 °C, and L = 0.3 um leaked more than 0.13 um.
     - medium
     - Leakage is its own budget term, (W, L) is chosen per node and per bus with L from 0.13 um, and the bottom-bus switches of high nodes are the smallest.
     - Sizer unit test that rejects the example sizing within 0.1 LSB of 0.55 LSB, and ``carry`` at ``ff_hot_lv``.
     - closed on the schematic: the sizer rejects the example (``dr8_review_example_is_rejected_by_leakage``, carry DNL 0.524 LSB at ``ff_hot_lv`` with a leakage term of +0.543 LSB), and ``carry`` at ``ff_hot_lv`` gives 0.275 LSB at node 8 on the sized design in ``signoff run signoff/dac8.toml`` (see Benches of dac8).
   * - DR9
     - The rows with samples ran at ``tt`` only, so INL and monotonicity at hot corners were never checked in CI.
     - medium
     - ``inl`` and ``monotonic`` hold at every corner, and ``inl_mc`` and ``monotonic_mc`` run 30 samples at ``tt`` and ``ff_hot_lv``.
     - Sign-off ``spec`` check.
     - closed on the schematic: ``inl`` and ``monotonic`` hold at all six corners and ``inl_mc`` and ``monotonic_mc`` in all 30 samples at ``tt`` and at ``ff_hot_lv`` in ``signoff run signoff/dac8.toml`` on the dac8 schematic of 2026-12-25 (see Benches of dac8) (worst sample INL 0.535 LSB at ``ff_hot_lv``).
   * - DR10
     - ss, −40 °C and 1.08 V with high resistors and capacitors has 1.4 to 1.5 times the Rout·C of ``ss_cold``, and no corner covered it.
     - medium
     - Corner ``ss_cold_rc`` is added.
     - ``settle`` at ``ss_cold_rc``.
     - closed on the schematic: ``settle`` at ``ss_cold_rc`` is the slowest corner, 176.4 ns, in ``signoff run signoff/dac8.toml`` on the dac8 schematic of 2026-12-25 (see Benches of dac8).
   * - DR11
     - If the sizer picks the decoded fine select, a fault that swaps the tree's select lines has nothing to act on and the faults check fails.
     - low
     - D0 and D1 are swapped where the fine select receives them, which exists in both styles.
     - Fault entry ``tree_swap`` fails ``spec:monotonic`` in both styles.
     - closed on the schematic: the ``tree_swap`` entry is caught by ``spec:monotonic`` on the decoded design in ``signoff run signoff/dac8.toml`` on the dac8 schematic of 2026-12-25 (see Benches of dac8). On the tree copy ``tests/cases/design/tree.toml`` the agreement suite runs ``static`` at ``tt`` with and without the patch (``test_tree_swap_breaks_monotonicity_of_the_tree``, review row BR3), outside signoff because the sized design is decoded.
   * - DR12
     - The plan gave −0.6 LSB for the shorted-R_LE fault. Eq. 13 gives (2·Ron + R_C)/R_F − 1, about −0.75 to −0.85 LSB.
     - low
     - The figure is corrected in the plan.
     - Fault entry ``rle_short``.
     - closed on the schematic: the ``rle_short`` entry is caught by ``spec:carry_dnl``, 0.723 LSB at ``ff_cold`` and 0.692 LSB at ``tt`` in signoff's fault run of the clean-clone CI run at commit 4759f97 (the carry is negative, −0.692 LSB at node 8 in the agreement suite's run of the same copy), beside (2·Ron + R_C)/R_F − 1 ≈ −0.66 LSB with Ron ≈ 200 Ω on the re-sized design.
   * - VR1
     - VREFL is a port so that a tile can lift it, but every bench and the sizing hold it at 0 V. Lifting it moves the switch dead zone onto nodes that were sized small. With VREFL = 0.3 V at ss, 1.08 V, −40 °C an 8/16 um switch at L = 0.13 um has 10.5 kΩ at node 4 (0.525 V) and 10.1 kΩ at node 5 (0.581 V), and the carry DNL there is about +3.5 to +5.1 LSB against 0.5 LSB.
     - high
     - None in the plan yet. The allowed VREFL range must be stated, every switch must be sized for every voltage it sees over that range, and ``static``, ``carry``, ``settle`` and ``noise`` must also run at the highest allowed VREFL. Figures and the proposed range are in the note Lifted VREFL and the switch dead zone.
     - ``tb/vrefl_lift.sp`` shows the case. It is covered once the sizer works over the stated range and the four benches pass at its top.
     - closed on the schematic: the range is stated as 0 V to 50 mV, the sizer holds every margin over it, and the rows ``dnl_vrefl``, ``inl_vrefl``, ``monotonic_vrefl``, ``carry_dnl_vrefl``, ``noise_vrefl`` and ``settle_vrefl`` of ``signoff/dac8.toml`` run the four benches at 50 mV at every corner with the specification's limits. They pass on the schematic, the worst DNL being 0.292 LSB at ``ss_cold`` against the sizer's 0.290 LSB (see VREFL at 50 mV in Benches of dac8).
   * - RV1
     - The plan's code-dependent Rout(k, j) takes the tap's path to node k+1 through R_C into node k. Near the ends of the coarse string that path returns to a reference instead, so the form reads 4990 Ω at code 255 where the network has 3584 Ω (with R_C = 750 Ω, R_F = 4 kΩ, R_LE = 1.3 kΩ, Ron = 325 Ω and a 500 Ω tree), 39 % high, and a 10 % agreement test would fail a correct model.
     - medium
     - The model solves the tap, node k and node k+1 with the coarse string returning to both references. The form is then symmetric about mid-scale and peaks at 18.55 kΩ at codes 120 and 135, 2.4 % under Eq. 17, which stays the bound.
     - ``rout_at_codes_0_128_136`` and ``rout_at_the_middle_is_eq17_less_the_string_split`` against hand calculations, and ``network_rout_near_the_code_dependent_form``, which holds the form within 10 % of the full network at codes 0, 64, 128, 136, 200 and 255 in both select styles.
     - closed on the schematic: the model tests pass, and the agreement suite holds the network's Rout within 0.1 % of ngspice at the six codes, and Eq. 19 at code 136 within 3.4 % (Agreement of the model with ngspice). The closed form has no caller in the sizer, which takes Rout from the network, so it lives beside the tests as their hand calculation.
   * - SL1
     - The plan held that the output switches carry no DC current. At ``ff_hot_lv`` each open select PMOS near VREFH sits near Vgs = 0 and passes about 0.14 µA at 50 mV, against 1.1 to 1.6 µA in the fine string. A second simulation of the first sized design (decoded w16_l130 select) read INL 1.04 LSB at code 244 where the sizer predicted 0.196 LSB.
     - high
     - Every open select and tree switch enters the nodal solve and the stepped network as its off conductance at the mean of its two nodes, and the design is sized again. The select is searched at every channel length, because near VREFH the longer channel leaks less and has less dead-zone Ron.
     - ``sl1_open_selects_divide_out_against_hand_calculation`` (the conductance divider at OUT), ``sl1_tree_isolates_the_taps_better_than_the_decoded_row`` and ``sl1_first_design_against_the_second_simulation``, in which the model gives the first design INL 0.960 LSB at code 244 and DNL 0.294 LSB on 254 to 255 against 1.04 and 0.32. Then ``static`` at ``ff_hot_lv``.
     - closed on the schematic: ``static`` at ``ff_hot_lv`` gives INL 0.461 LSB against the sizer's 0.480 LSB, in ``signoff run signoff/dac8.toml`` on the dac8 schematic of 2026-12-25 (see Benches of dac8).
   * - SL2
     - At the default tolerance ngspice moved the DNL of the static sweep by up to 0.015 LSB and moved the worst carry at ``ss_cold`` from node 13 to node 8.
     - low
     - The static and carry decks run at reltol = 1e-7.
     - ``static`` and ``carry``.
     - closed: both decks set reltol = 1e-7, and ``static`` at ``tt`` gave the same INL (0.16256 LSB at code 127) and DNL (0.24882 LSB at code 128) as the earlier loop of single operating points.
   * - SL3
     - The sizer's Eq. 12 and 13 carried R_C(1 + δR) as printed in the analysis, while Eq. 10 and 11 give R_C(1 + 2δR). At δR = 1 % Eq. 10 moved the step by 17.36 µV and the code's Eq. 12 by 8.79 µV.
     - low
     - Eq. 12 and 13 carry R_C(1 + 2δR), with the printed form noted at Eq. 12.
     - ``eq10_and_eq12_move_alike_with_delta_r``: the moves agree within 2 % (17.359 and 17.578 µV, worked out from Eq. 10 and Eq. 12 in the test).
     - closed
   * - SL4
     - The settling target held the leakage while the stepped network did not, so on a leaky design a step never settled within the band. With every switch w32_l300 at ``ff_hot_lv`` the step 0 to 128 ended 0.524 LSB off.
     - medium
     - The stepped network takes every stamp of the static solve at the final code, the open coarse switches' leakage as fixed currents and the open select switches as their off conductance.
     - ``sl4_step_settles_to_the_static_solve``: three steps in both select styles end within 0.01 LSB of the static solve.
     - closed
   * - IR1
     - The carry proof's copy with every switch width divided by 4 needs 0.5 and 1 um gates, for which the sweep had no table.
     - high
     - The sweep grid reaches NMOS widths of 0.5 and 1 um at every length and corner, and the sizer searches them.
     - ``sweep_grid_is_drawable`` (32 gates), ``make ron`` writing 192 tables, then the carry agreement test on the quarter-width copy.
     - closed on the schematic: the ``quarter`` copy takes every width down to its quarter on the grid (the two 1 um switches at nodes 0 and 16, which enter no carry, stop at 0.5 um, the smallest gate with a contact per finger). Its 15 carries agree with ngspice within 15 % of its largest, 1.127 LSB measured, and the patch that counts Ron once fails 14 of them (Agreement of the model with ngspice, ``make test`` of 2026-12-25).
   * - IR2
     - A centroid rule with one placement step of tolerance passes a unit moved by a whole pitch, because the segment's centroid moves by only half a pitch.
     - medium
     - ``bohtap check-layout`` holds the two units of each coarse segment, and the two end resistors of the fine string, point-symmetric about the centre of the string units within the 5 nm drawing grid.
     - ``tests/check_layout.rs`` on copies of the drawn coarse string: a unit moved by 5 nm passes, by 10 nm along or across the row fails, and by one pitch across the row fails at 4820 nm; on the fine string an end resistor moved by 5 nm passes and by 10 nm fails. The synthetic string of the same file shows the pitch move failing the centroid rule alone.
     - closed: ``make test`` runs these cases, and ``make check-layout`` reads a worst error of 0.0 nm on both drawn strings (The resistor strings, Figures).
   * - IR3
     - Checking the new design at ``ff_hot_lv`` with the model alone would pass a second missing term as the first one passed.
     - medium
     - The model's figures stay predictions. The first measurement is ``static`` and ``carry`` at ``ff_hot_lv``, and no pending row is removed before them.
     - ``static`` and ``carry`` at ``ff_hot_lv``.
     - closed on the schematic: ``static`` and ``carry`` at ``ff_hot_lv`` ran before any pending row was narrowed, and the model's 0.480 LSB INL and 0.274 LSB DNL there measure 0.461 and 0.275 LSB.
   * - IR4
     - Noise compared at 100 kHz only cannot see a doubled rppd flicker term, because at 100 µA the coarse string's flicker at 1 kHz is about as large as its thermal noise and 1 % of it at 100 kHz.
     - medium
     - Noise is also compared at 1 kHz, with a patch that doubles the flicker coefficient and must fail there.
     - The noise agreement at 1 kHz and the ``flicker_doubled`` patch.
     - closed on the schematic: the model agrees with ``.noise`` within 2.5 % at 1 kHz and 4.5 % at 100 kHz at codes 128 and 136. With the kit's flicker coefficient doubled the copy reads 17 % high at code 128 and 1 kHz and fails, while both 100 kHz figures still agree (Agreement of the model with ngspice, ``make test`` of 2026-12-25). At code 136 the doubled term reads only 7.2 % high, inside the 10 % bound, because flicker is a smaller share of the noise there.
   * - IR5
     - The sign-off budget was estimated for five corners and Monte Carlo at ``tt`` only. Six corners, 60 samples, the VREFL rows and the fault copies roughly double the static and settle runs.
     - medium
     - One run of each bench is timed and the runs are counted before the faults and VREFL rows are added. LR4 replaced the fallback of holding VREFL rows only at the corners that bound them: no corner is dropped, and the benches are made cheaper instead.
     - Signoff's time in each closing note.
     - closed on the schematic: the VREFL rows were counted before they were added. They add 24 runs (6 each of ``static``, ``carry``, ``noise`` and ``settle``), about 23 CPU-minutes, to the 90 bench runs and 24 fault runs of about 175 CPU-minutes, which stays under 40 minutes on 8 cores, so the VREFL rows hold at every corner. The time of the sign-off run is in the closing note of each issue and in Run count and time of Benches of dac8.
   * - BR1
     - ``tb/noise.sp`` and ``tb/iref.sp`` started their worst from 0 and compared with ``>``. ngspice takes a comparison with NaN as false, so a NaN was skipped, and a run whose every code gave NaN printed ``vn_1k_nv = 0``, which passes.
     - high
     - Each deck starts its worst from the first value, clears the plots before every analysis, and stops with an ``error:`` line and exit status 1 on a NaN or infinite value, a missing analysis result, a short sweep or ramp, or a failed first operating point.
     - ``tests/agreement/test_decks.py``: both decks on a stand-in ``dac8`` with patched copies that plant one NaN, every value NaN, an infinite value, a failed noise analysis, a short sweep and a short ramp, and unequal values with the worst first and last.
     - closed: the 24 cases pass in ``make test``, and each deck on the stand-in without a patch prints its figure.
   * - BR2
     - ``bohtap measure settle`` read 0 ns for twelve flat waves, so an ``alter`` that did not take would pass ``settle``, ``settle_vrefl`` and the crossing table.
     - medium
     - ``tb/settle.sp`` writes the operating point of each step's first code beside that of its second. A step must start within 0.5 LSB of the first and end within 0.5 LSB of the second, and the two must lie 0.5 LSB apart or more. The swing is never held to the ideal \|to − from\| LSB, which would refuse the quarter-width copy and lose its catch.
     - ``tests/measure.rs``: flat, wrong-sense and half-way waves and points 0.49 LSB apart fail, 0.51 LSB passes, and a step of 2.8 LSB (a DNL of 1.8 LSB) is measured; a five-column list fails.
     - closed: the cases pass in ``make test``. On the first design the quarter-width copy at ``ss_cold_rc`` read 344.3 ns with the new deck as with the old one (a run of the patched copy outside signoff). On the re-sized design ``switch_quarter_settle`` reads 361.8 ns there and is caught in the clean-clone CI run at commit 4759f97.
   * - BR3
     - DR11 was closed for the tree style on a direct run recorded nowhere.
     - medium
     - The agreement suite runs ``static`` at ``tt`` on the tree copy with and without ``tree_swap``.
     - ``test_tree_swap_breaks_monotonicity_of_the_tree`` in ``tests/agreement``.
     - closed: the test passes in ``make test``. Its run of 2026-12-25 at commit efc2c02, on the tree copy of the first design, read monotonic 1 (INL 0.162 LSB) without the patch and 0 (DNL 2.016 LSB) with it.
   * - LR3
     - A check of the ramp current's load term by C·ΔV over the 10 µs ramp gives 0.034 µA where the bench reads about 34 µA, because the switches close at once and the load steps from its floating voltage to the code's output. A term built to pass it adds nothing, and a re-sized design would miss the margin on the bench.
     - high
     - The ramp terms are measured from the whole ``iref`` ramp at every corner on the netlist of the design in hand (``make ramp``) and added by the sizer; no formula stands in for them. The sizer takes no coarse unit shorter than the one the terms were measured on, and the design was iterated until it gave back the design of its own terms.
     - ``tests/ramp.rs``: a table with the code-255 term doubled moves the predicted current by exactly that term, the largest sum is taken whichever ramp holds it, and missing or garbled tables stop the sizer; ``iref`` at every corner on the re-sized design.
     - closed on the schematic: the re-sized design (R_C = 942.3 Ω) reads 124.1 µA at ``ss_cold`` in ``make ramp``, inside the sizer's bound of 127.5 µA, where the first design read 143.3 µA (Sizing of dac8, The coarse unit and the VREF current). With the predecoded decoders of LR4 the same design reads 122.3 µA there (clean-clone CI run at commit 138e075). Those figures were read at a 10 ns step and were 11 % low (VC1). With the 2 ns step the design of R_C = 1071.9 Ω reads 127.0 µA at ``ss_cold`` in ``make ramp`` and in the signoff run of the clean-clone CI run at commit b89cab4, and 121.2 µA once ``inv2`` drives GN (clean-clone CI run at commit e1bd5db).
   * - LR4
     - The budget counted the static deck as 72 of 138 runs. It is 84 (six corners, six at 50 mV, 60 samples and 12 fault runs), about 160 of 200 CPU-minutes. Extraction then adds a build, a netlist, a GDS and an RC extraction to each of six fault copies and six ``coarse_open`` runs, so a goal of 40 minutes of signoff on 8 cores still breaks 60 minutes of CI on 2 cores.
     - high
     - ``static``, ``carry`` and ``settle`` run with KLU, ``static`` and ``carry`` save OUT alone, and both decoders are predecoded (208 transistors each instead of 304). No row, corner or sample is dropped. CI stays within 60 minutes on 8 cores, and a whole signoff with the extracted netlist, the fault builds and their extractions aims at 80 CPU-minutes. The extracted ``static`` and ``settle`` are timed before ``rc`` is set everywhere.
     - The count and time in each closing note and in Run count and time of Benches of dac8; ``klu_decks_agree_with_the_sparse_solver`` in ``tests/measure.rs`` for OUT before and after KLU.
     - open: the clean-clone CI run at commit 138e075 made the same 138 runs in 104 CPU-minutes, where the run at a86fd28 took 207, and CI took 22.8 minutes on 8 cores (36.8 before). The 2 ns step of VC1 raised it to 109 CPU-minutes at b89cab4 (25.4 minutes of CI). That is still past 80 CPU-minutes before any extraction, and about 75 minutes of CI on 2 cores. The Monte Carlo samples of ``static`` are 61 of the 104 CPU-minutes. The predecoded slice first settled up to 0.06 ns slower than the old decoder at the cold slow corners; with ``inv2`` driving GN it settles 0.11 to 0.17 ns faster at every corner. No row's figure is worse than before predecoding: the static and fault figures are unchanged, and the VREF current's worst falls from 131.4 to 121.2 µA, though at ``tt`` and ``ff_cold`` it rises by 0.11 and 0.23 µA. The Monte Carlo samples of the two netlists are different draws and are compared by their spread (GN drive of the slice and Predecoded decoders in Benches of dac8). Fewer points a code in ``static`` were tried and not taken, because the fallbacks to gmin stepping that they cause at other corners and in mismatch runs cost more than they save (Fewer points a code). The clean-clone CI runs at commits e1bd5db and 0162467, the same runs on the same netlist, took 108.0 and 132.6 CPU-minutes of signoff and 31.2 and 31.3 minutes of CI on 8 cores, about 88 and 101 minutes on 2, so the spread of the shared machine is as large as the distance to the aim. Nothing is extracted yet (``bohtap:runs:budget`` in ``signoff/pending``).
   * - VC1
     - The ramps of ``iref`` stepped at ngspice's own limit of 10 ns. The load's current peak as the switches close lasts some tens of nanoseconds, so at ``ss_cold`` the bench read 122.3 µA where runs at a limit of 2, 1 and 0.5 ns read 137.9, 138.0 and 138.0 µA. The sizer's 15 % margin held on a figure 11 % low.
     - high
     - Both ``tran`` lines of ``tb/iref.sp`` step at most 2 ns, 0.12 % under the figure at 0.5 ns, for about 11 more CPU-minutes a signoff. The ramp terms were measured again, the coarse unit search was extended from 7.5 to 9.5 um, and the design was re-sized until it gave back itself: R_C = 1071.9 Ω on an 8 um unit.
     - The step table in The VREF current of Benches of dac8 (signoff's run folders of the CI run at commit 92c84e5, run again at each limit); ``iref`` at every corner on the re-sized design.
     - closed on the schematic: ``iref``, with VDD ramped from 0 V in 10 µs, reads 127.0 µA at ``ss_cold`` and at most that at every other corner, inside the sizer's bound of 127.5 µA, in the signoff run of the clean-clone CI run at commit b89cab4, and ``make design`` gives the committed design back from the terms of its own netlist. With ``inv2`` driving GN it reads 121.2 µA there, and ``make design`` again gives the same design back (clean-clone CI run at commit e1bd5db).
   * - VC2
     - With VREF present and VDD at 0 V, OUT floats, and ``iref`` starts each ramp at the balance of leakage (0.83 V at ``ss_cold``), which OUT reaches only slowly at the cold corners. From a discharged load the VDD ramp at code 255 draws 195.4 µA at ``ss_cold`` and 180.3 µA at ``ss_cold_rc``, past the limit of 150 µA (190.7 and 174.7 µA once ``inv2`` drives GN).
     - high
     - None yet. Holding every switch open until VDD is up only moves the load's charge into a code step at full VDD, which draws 517 µA at ``ss_cold`` (528 µA with ``inv2``), so the fix must limit the current of the load's first charge or keep OUT from floating low while VREF is present. That design is not started.
     - ``make iref-start`` (``tb/iref_start.sp`` from the balance, 0 V and VREF, with the code step 0 to 255 for scale; ``tests/agreement/test_iref_start.py``).
     - open: the run of 2026-12-26 04:28 UTC on the netlist of commit b89cab4, and the run that ended at 06:37 UTC on the netlist of commit e1bd5db (Benches of dac8, Start of the load); ``bohtap:iref:discharged_load`` in ``signoff/pending``.
   * - VC3
     - Claims of the VREF current row named no VDD ramp, though the figure holds only for the bench's 10 µs ramp.
     - low
     - Each statement of the figure names that ramp.
     - The VREF current in Benches of dac8.
     - closed
