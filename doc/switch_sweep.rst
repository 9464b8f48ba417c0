Switch sweep
============

The transmission gate is characterised as bohtap netlists it, with its PMOS gate off level and its NWell at VREFH as in the design.
``tb/tg_sweep.sp`` runs one gate at one corner; ``make ron`` runs every gate of the grid at every corner of the specification, one ngspice thread a run, each in its own folder under ``build/ron/run/``, and writes ``build/ron/CORNER/STEM.csv``.

The grid is L = 0.13, 0.2, 0.3 and 0.5 um with NMOS widths 0.5, 1, 2, 4, 8, 16, 32 and 64 um, and the PMOS twice as wide.
Gates up to 2 um are one finger and wider ones are split into 2 um fingers.
The 0.5 and 1 um gates are there for the quarter-width copy of the carry agreement (design review row IR1), in which every 2 and 4 um switch of the design becomes 0.5 or 1 um wide, and the sizer searches them like the others.
A file stem names the NMOS width and the length in nm, so ``w8_l130`` is 8/16 um at L = 0.13 um and ``w0p5_l130`` is 0.5/1 um.

The grid cells are not in the library and are not signed off.
As a check on the narrowest drawing we wrote ``tg_w0p5_l130_f1`` and ``tg_w1_l130_f1`` with ``bohtap layout --grid`` and ran the kit's KLayout DRC (``run_drc.py --no_density``, KLayout 0.30.8) on each.
Both reported no violations in the main and the maximal rule sets.

Tables
------

.. list-table::
   :header-rows: 1

   * - kind
     - rows
     - condition
   * - ``ron``
     - 49
     - switch on, 0 to VREF in 25 mV steps, 1 mV across
   * - ``leak``
     - 289
     - switch off, terminal A at each of the 17 coarse node voltages and B at each of them; current into A
   * - ``goff``
     - 49
     - switch off, 10 mV across each way at each signal voltage; the difference cancels the well leakage
   * - ``cap_on``, ``cap_off_a``, ``cap_off_b``
     - 13 each
     - 1 MHz, 0 to 1.2 V in 0.1 V steps; closed switch driven on both terminals, open switch on one

The deck sets abstol to 1 fA because the off currents lie near the default of 1 pA.
The table reader in ``src/model/table.rs`` refuses a missing file or corner, a non-numeric or short line, and any kind whose rows are not its full grid above in the order the script writes them.
Each row must lie within 1 µV of its grid voltage, leakage rows run with v_a outer and v_b inner, and every other row has v_a equal to v_b.
Ron, goff and the capacitances must be positive, while leakage may take either sign.
A refusal gives the line of the offending row, or of the last row of a kind that is cut short.

Figures
-------

From the full ``make ron`` of 192 runs (32 gates at 6 corners) at commit c84c302. No later commit changes the sweep deck or the cells it netlists.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - peak Ron of ``w0p5_l130`` at ``ss_cold``
     - 390 kΩ at 0.550 V
   * - peak Ron of ``w1_l130`` at ``ss_cold``
     - 158 kΩ at 0.550 V
   * - peak Ron of ``w2_l130`` at ``ss_cold``
     - 63.5 kΩ at 0.550 V
   * - peak Ron of ``w8_l130`` at ``ss_cold``
     - 15.9 kΩ at 0.550 V
   * - peak Ron of ``w32_l300`` at ``ss_cold``
     - 625 Ω at 0.600 V
   * - largest off leakage of ``w32_l300`` at ``ff_hot_lv``
     - 1.33 µA, node at 0 V and bus at 1.2 V
   * - largest off leakage of ``w2_l130`` at ``ff_hot_lv``
     - 62 nA, node at 0 V and bus at 1.2 V
   * - largest off leakage of ``w1_l130`` at ``ff_hot_lv``
     - 31.7 nA, node at 0 V and bus at 1.2 V
   * - largest off leakage of ``w0p5_l130`` at ``ff_hot_lv``
     - 17.0 nA, node at 0 V and bus at 1.2 V
   * - goff at 1.175 V of ``w0p5_l130``, ``w1_l130``, ``w2_l130`` and ``w16_l130`` at ``ff_hot_lv``
     - 82.9 nS, 147 nS, 271 nS and 2.16 µS

Every one of the 192 tables has the full row count and positive Ron, goff and capacitances.
The five figures of the 2 um and wider gates are those of the earlier grid of 24 gates.
Below 2 um the Ron rises faster than 1/W. At ``ss_cold`` the peak of ``w0p5_l130`` is 6.1 times that of ``w2_l130``, and at ``tt`` it is 4.7 times.
The leakage falls less than the width, and the 0.5 um gate leaks 27 % as much as the 2 um gate.

``time make ron`` on 8 cores took 17.7 s, 42.2 s and 48.3 s in three runs from an empty ``build/ron/``.
The machine was not idle, so the time is only a rough guide. The tables of the three runs are identical.
At ``ss_cold`` and ``ss_cold_rc`` the Ron sweeps of ``w8_l500``, ``w32_l500`` and ``w64_l500`` each reach one point by source stepping after gmin stepping fails, which ngspice logs as a warning.

For the fine select the length matters more than the width suggests.
Near VREFH at ``ff_hot_lv`` the PMOS of an open select sits near Vgs = 0, and there the longer channel leaks less, while in the dead zone at ``ss_cold_rc`` it also has less Ron.
The figures below come from the same tables.

.. list-table::
   :header-rows: 1

   * - 4/8 um gate
     - goff at 1.175 V, ``ff_hot_lv``
     - peak Ron, ``ss_cold_rc``
   * - ``w4_l130``
     - 541 nS
     - 31.8 kΩ at 0.550 V
   * - ``w4_l200``
     - 265 nS
     - 8.26 kΩ at 0.575 V
   * - ``w4_l300``
     - 183 nS
     - 5.00 kΩ at 0.600 V
   * - ``w4_l500``
     - 125 nS
     - 4.61 kΩ at 0.625 V

This is the opposite of the coarse switches' leakage with 1.2 V across, where L = 0.3 um leaks more than 0.13 um, so the sizer searches the select at every length.

The Ron of ``w8_l130`` at ``ss_cold`` was also computed by a separate deck with its own device instances (``tb/vrefl_lift.sp``, see Lifted VREFL and the switch dead zone).
Both give 10 549 Ω at 0.525 V and 15.88 kΩ at 0.55 V.

Two more decks take figures of the sweep by other means, on the kit's device subcircuits instanced directly rather than through bohtap's netlist, each run once in ``build/sweep_check/`` with ``PDK=ihp-sg13g2 ngspice -b``:

- ``tb/sweep_check.sp`` gives the off leakage of 32/64 um at L = 0.3 um at ff, 125 °C with the node at 0 V and the bus at 1.2 V as 1.32715 µA, where the sweep has 1.32715 µA.
- ``tb/sweep_check_cap.sp`` ramps terminal A of an off 8/16 um gate at L = 0.13 um by 10 mV in 10 ns at tt and takes the capacitance from the ramp current: 12.647 fF, where the sweep's 1 MHz AC figure is 12.657 fF.

The fixture in ``tests/cases/ron/`` holds three gates at two corners from the same deck, so the model's tests run without ngspice.
