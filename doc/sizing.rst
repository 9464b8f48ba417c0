Sizing of dac8
==============

``bohtap size`` chooses the string resistors, the coarse switch of every node on each bus, the fine-select switch and the select style from the switch sweep, and writes ``design/dac8.toml``.
``make design`` runs the sweep and the sizer; CI runs it and fails when the result differs from the committed file.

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

- The static figures come from a nodal solve of the whole network at all 256 codes, with each closed switch at its Ron from the sweep at the node voltage and each open switch drawing its measured terminal currents. The solve is repeated without leakage, and the difference is reported as the leakage term.
- R_LE is fitted by the minimax of Eq. 13 over all carries and corners ("Voltage-Scaling D/A Converters – Analysis and Practical Design Considerations", Section II.C) and drawn as a 0.5 um rppd unit.
- The mismatch sigma at mid-scale follows Eq. 7 and 9 (Section II.B) with the rppd local variation of the kit's mismatch library.
- Output resistance and settling come from the same network with the swept switch capacitances and the 1 pF load, stepped by backward Euler at 0.25 ns for 1 µs. The steps are those of the settle bench and, at each corner, 0 and 255 to the code of the highest output resistance.
- Noise is 4kT·Rout of the network plus the rppd flicker noise of every string resistor carried to OUT, at codes 128, 119, 120, 135 and 136. The flicker formula was checked against ngspice (see Flicker noise of rppd).
- The search runs R_F from 3 to 5 kΩ in 250 Ω steps. For each, every coarse switch starts at the smallest gate and the switch at the worst carry that can still be widened is widened, one step of the grid at a time, until the linearity bounds hold. Then the least select gate (L = 0.13 um) and style that settle are taken. Among the R_F that pass, the least summed cell area wins.
- R_C is two ``rc_unit`` of 4 x 5.5 um and is not searched.
- Every figure is solved over the VREFL range below as well as over the corners.

The search is greedy, so a smaller design that needs two switches widened at once can be missed.
The network has no wiring capacitance or resistance, no decoder delay and no charge injection; signoff's benches on the extracted netlist are the measure of those.

Result
------

From ``make design`` on the full sweep of the earlier grid of 24 gates (144 runs), with VREFL from 0 V to 50 mV:

- R_C = 747.9 Ω, R_F = 2999 Ω (0.5 x 5.63 um), R_LE = 635.1 Ω (0.5 x 0.975 um).
- Coarse switches, bottom bus for nodes 0 to 15: w2_l130 w2_l130 w2_l130 w4_l130 w4_l200 w8_l200 w16_l200 w32_l300 w32_l200 w16_l130 w8_l130 w4_l130 w4_l130 w2_l130 w2_l130 w2_l130.
- Top bus for nodes 1 to 16: w2_l130 w2_l130 w4_l130 w4_l200 w8_l200 w16_l200 w32_l300 w32_l200 w16_l130 w8_l130 w4_l130 w4_l130 w2_l130 w2_l130 w2_l130 w2_l130.
- Decoded fine select with w16_l130 gates. The summed cell area is 3304 um², without the decoders and wiring.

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
     - 0.249
     - 0.287
     - 0.173
     - 0.197
     - 0.265
     - 0.265
   * - carry_dnl (LSB)
     - 0.3
     - 0.249
     - 0.287
     - 0.173
     - 0.197
     - 0.265
     - 0.265
   * - inl (LSB)
     - 0.8
     - 0.155
     - 0.174
     - 0.103
     - 0.148
     - 0.156
     - 0.196
   * - inl_mc (LSB, INL + 4 sigma)
     - 1
     - 0.571
     - 0.59
     - 0.52
     - 0.564
     - 0.573
     - 0.612
   * - noise (nV/rtHz)
     - 28
     - 17.8
     - 18.2
     - 19.3
     - 21.1
     - 15.5
     - 20.8
   * - settle (ns)
     - 210
     - 140
     - 178
     - 204
     - 160
     - 125
     - 158
   * - iref (µA)
     - 127.5
     - 100
     - 112
     - 92.2
     - 90.3
     - 112
     - 91.2

Settling binds, 203.75 ns at ``ss_cold_rc`` for the step 255 to 119 against the bound of 210 ns, and then the DNL at ``ss_cold``, 0.287 LSB at the carry into node 13 against 0.3 LSB.
At ``ff_hot_lv`` leakage adds up to -0.228 LSB to the INL and +0.150 LSB to the DNL (at VREFL = 0 V); at the other corners it adds less than 0.05 LSB.

These are model figures. None is signed off until the DAC is built and signoff's benches pass on its extracted netlist.

The sweep now has 0.5 and 1 um gates as well (see Switch sweep), and on its 192 tables ``bohtap size`` finds no point that meets every margin.
Every coarse switch starts at ``w0p5_l130``, now the smallest gate, and the end switches (bottom node 0 and top node 16) are never widened.
The nearest miss keeps both at 0.5 um with a 0.5 um tree select. It misses noise and settling at every corner except ``ff_cold``, and at ``ss_cold``, ``ss_cold_rc`` and ``ff_hot_lv`` it does not settle within the 1 µs of the model.
``bohtap size --stems`` with the 24 stems of the earlier grid gives back ``design/dac8.toml`` unchanged.
Note that ``make design`` writes the nearest miss to ``design/dac8.toml`` before it reports the failure.

VREFL range
-----------

A tile may lift VREFL, which moves every coarse node and so the switch dead zone (see Lifted VREFL and the switch dead zone).
The sizer therefore solves the static figures every 25 mV from VREFL = 0 V to the top of the range, and noise and settling at its ends and middle.
``bohtap size --vrefl-max`` sets the top; the committed design is sized for 50 mV, the largest of the ranges tried that meets every margin.

.. list-table::
   :header-rows: 1

   * - highest VREFL
     - result of the search
   * - 0 V
     - meets every margin (the design of the previous sizing)
   * - 50 mV
     - meets every margin; committed
   * - 0.1 V
     - settling 212.0 ns at ``ss_cold_rc`` (VREFL 0.1 V) against the bound of 210 ns
   * - 0.2 V
     - settling 212.75 ns at ``ss_cold_rc`` (VREFL 0.1 V)
   * - 0.3 V
     - settling 215.5 ns at ``ss_cold_rc`` (VREFL 0.3 V), and carry DNL 0.309 LSB at ``ff_hot_lv`` (VREFL 0.3 V) against 0.3 LSB

Each miss is of the sizer's margin; the predicted figures stay under the limits of the specification (300 ns, 0.5 LSB).
The wider dead-zone switches that a higher VREFL needs add capacitance on the coarse nodes, and the search already takes the least R_F of its range, so settling is what stops it.
VREFL above 50 mV is not offered until a design meets the margins there, and the case stays on the pending list.

Design-review example
---------------------

The example sizing of the design review (32/64 um at L = 0.3 um on nodes 5 to 11, 8/16 um at L = 0.3 um elsewhere, R_F = 6 kΩ, R_LE from the mean Ron) is rejected only at ``ff_hot_lv``, by the carry into node 1: its DNL is 0.489 LSB against the sizer's 0.3 LSB, and the leakage term alone is +0.508 LSB.
The INL there is 0.611 LSB with a leakage term of -0.631 LSB.
The review's 0.55 LSB was found with the PMOS gates at VDD and at ff, 1.32 V, so it is not the same case; with the gate drivers on VREFH the leakage of the wide L = 0.3 um switches is still what rejects the example.
The figures come from the test ``dr8_review_example_is_rejected_by_leakage`` on the sweep fixture in ``tests/cases/ron_dr8/``.
