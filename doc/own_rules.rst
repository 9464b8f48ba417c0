Our own measurement of LU.b and the wide-line spacings
======================================================

``rules/own_rules.py`` is a KLayout script that measures two groups of the kit's rules on one drawn cell and prints the worst figure of each rule with its place.
It flattens the top cell of the GDS and works on the merged layers of the kit's layer map.
``make rules`` runs it on every GDS that ``make gds`` wrote (through ``rules/check_all.sh``), and ``make test`` depends on it.

.. code-block:: sh

   klayout -b -r rules/own_rules.py -rd gds=build/gds/inv_ref.gds

The script exits with 0 when every rule is met, 1 when a rule misses, and 2 when it cannot judge the cell (a missing or unreadable file, a GDS without exactly one top cell, or any error).
We checked that ``klayout -b`` hands on the status of ``sys.exit``, and that an uncaught exception exits with 1.

Rules
-----

.. list-table::
   :header-rows: 1

   * - rule
     - SG13G2 layout rules
     - what is measured
     - limit
   * - LU.b
     - section 7.2
     - distance from every point of N+ Activ in PWell to the nearest substrate tie
     - 20 µm max
   * - M1.e
     - section 5.16
     - Metal1 space beside a line wider than 0.3 µm, parallel run over 1 µm
     - 0.22 µm min
   * - M1.f, M2.f to M5.f
     - sections 5.16 and 5.17
     - space beside a line wider than 10 µm, parallel run over 10 µm
     - 0.60 µm min
   * - M2.e to M5.e
     - section 5.17
     - space beside a line wider than 0.39 µm, parallel run over 1 µm
     - 0.24 µm min
   * - TM2.bR
     - section 5.25
     - TopMetal2 space beside a line wider than 5 µm, parallel run over 50 µm, outside IND
     - 5 µm min

For LU.b the layers are formed as in section 4.2 of the layout rules.
N+ Activ is Activ under nSD, and nSD is everything outside pSD and nSD:block, or nSD:drawing.
A substrate tie is P+ Activ (Activ and pSD) wholly inside PWell, and PWell is everything outside NWell and PWell:block, or PWell:drawing.
The worst distance is found by bisection on the reach of every tie, grown by a circle drawn as a polygon with vertices on it, to 1 nm.
A cell without N+ Activ passes with a line saying so, and a cell with N+ Activ but no tie fails.

For the spacings, a wide line is the part of the metal that survives shrinking by half the rule's width and growing back, so a line of exactly the rule's width is not wide.
Pairs are taken with KLayout's projection metric, so the parallel run is the length over which the two edges face each other.
Pairs closer than five times the rule's space are searched, and the least space among them is printed.

Figures on the drawn cells
--------------------------

These figures come from ``make rules`` on the 22 cells that ``make gds`` wrote at commit e1bd5db, where each decoder slice drives GN with ``inv2``, on 2026-12-26. The 21 cells before it gave the same figures on 2026-12-25.
Only the two strings have a pair that a spacing rule covers within the search distance: the 0.48 µm Metal1 of the guard ring stands 0.52 µm from the head metal of the dummies tied to it, against 0.22 µm of M1.e.
Every other spacing rule prints ``no pair closer than`` 1.1 µm (M1.e), 1.2 µm (M2.e to M5.e), 3 µm (the .f rules) or 25 µm (TM2.bR) and passes.

.. list-table::
   :header-rows: 1

   * - cell
     - LU.b worst point
     - place (µm)
     - spacing rules
   * - ``coarse_string``
     - no N+ Activ
     -
     - M1.e 0.520 µm at (2.780, 10.450), pass
   * - ``dec_slice``
     - 2.330 µm
     - (1.060, 2.629)
     - no pair, pass
   * - ``fine_string``
     - no N+ Activ
     -
     - M1.e 0.520 µm at (1.030, 0.770), pass
   * - ``inv``
     - 2.330 µm
     - (0.805, 2.629)
     - no pair, pass
   * - ``inv2``
     - 2.330 µm
     - (0.805, 2.629)
     - no pair, pass
   * - ``inv_ref``
     - 1.600 µm
     - (1.520, 1.929)
     - no pair, pass
   * - ``nand2``
     - 2.330 µm
     - (1.150, 2.629)
     - no pair, pass
   * - ``nor2``
     - 2.330 µm
     - (1.060, 2.629)
     - no pair, pass
   * - ``predecoder``
     - 2.330 µm
     - (0.805, 2.629)
     - no pair, pass
   * - ``rc_unit``
     - no N+ Activ
     -
     - no pair, pass
   * - ``rf_unit``
     - no N+ Activ
     -
     - no pair, pass
   * - ``rle``
     - no N+ Activ
     -
     - no pair, pass
   * - ``tg_w16_l130_f8``
     - 2.600 µm
     - (3.120, 2.929)
     - no pair, pass
   * - ``tg_w16_l300_f8``
     - 2.600 µm
     - (3.800, 2.929)
     - no pair, pass
   * - ``tg_w1_l130_f1``
     - 1.600 µm
     - (1.335, 1.929)
     - no pair, pass
   * - ``tg_w2_l130_f1``
     - 2.600 µm
     - (1.335, 2.929)
     - no pair, pass
   * - ``tg_w2_l300_f1``
     - 2.600 µm
     - (1.420, 2.929)
     - no pair, pass
   * - ``tg_w32_l200_f16``
     - 2.600 µm
     - (5.720, 2.929)
     - no pair, pass
   * - ``tg_w4_l130_f2``
     - 2.600 µm
     - (1.590, 2.929)
     - no pair, pass
   * - ``tg_w4_l200_f2``
     - 2.600 µm
     - (1.660, 2.929)
     - no pair, pass
   * - ``tg_w8_l130_f4``
     - 2.600 µm
     - (2.100, 2.929)
     - no pair, pass
   * - ``tg_w8_l300_f4``
     - 2.600 µm
     - (2.440, 2.929)
     - no pair, pass

In each cell with a MOS the worst N+ point is on the far edge of the NMOS Activ from the cell's substrate tie.
``dec_slice`` and ``predecoder`` place the gates' own ties, so their worst point is that of one gate.

Agreement with the kit's deck
-----------------------------

The cases are written by ``tests/cases/rules/make_cases.py`` and checked by ``tests/rules``.
We ran the kit's deck (``ihp-sg13g2.drc``, tables ``latchup metal1 metaln topmetal2``, flat, recommended rules on, as signoff runs it) on each case and on each drawn cell with

.. code-block:: sh

   python3 rules/kit_deck.py tests/cases/rules/*.gds build/gds/*.gds

and ``signoff run --only drc`` on two scratch configurations, one with the five drawn cells and one with the nine cases where a rule misses or the two differ.
Signoff's verdicts matched the deck's runs on every cell and case that both ran.
``inv2`` and the ``dec_slice`` that holds it were added later, and the same command on their two GDS of commit e1bd5db printed ``none`` for both, as ``make rules`` and signoff's ``drc`` pass them.

.. list-table::
   :header-rows: 1

   * - case
     - geometry
     - ours
     - kit's deck
   * - ``lub_inside``, ``lub_at_limit``
     - farthest N+ point 19.9 µm and 20.0 µm from the tie
     - pass, 19.900 and 20.000 µm
     - pass
   * - ``lub_past``
     - farthest N+ point 20.1 µm, nearest 19.6 µm
     - FAIL, 20.100 µm
     - pass
   * - ``lub_whole_past``
     - whole N+ area beyond 20.1 µm
     - FAIL, 20.600 µm
     - LU.b
   * - ``lub_oblique``
     - whole N+ area beyond 20.5 µm, towards 22.5° from the tie's corner
     - FAIL, 21.024 µm
     - pass
   * - ``lub_ring_inside``, ``lub_ring_past``
     - N+ in the middle of a closed tie ring, 19.9 and 20.1 µm from it
     - pass 19.900, FAIL 20.100 µm
     - pass, pass
   * - ``lub_nwell``
     - N+ at 10 µm, and N+ in an NWell at 40 µm
     - pass, 10.000 µm
     - pass
   * - ``lub_worse_first``, ``lub_worse_last``
     - two N+ areas at 16.5 and 11.5 µm, and at 12.5 and 15.5 µm
     - pass, 16.500 and 15.500 µm at the worse one
     - pass
   * - ``lub_no_tie``, ``lub_no_nplus``
     - N+ only, tie and P+ in NWell only
     - FAIL, pass
     - LU.b, pass
   * - ``m1e_inside``, ``m1e_at_limit``, ``m1e_past``
     - 0.23, 0.22 and 0.21 µm beside a 0.31 µm line, run 1.1 µm
     - pass, pass, FAIL
     - pass, pass, M1.e
   * - ``m1e_short_run``, ``m1e_narrow``
     - 0.21 µm with a run of 0.9 µm, and beside a 0.29 µm line
     - pass
     - pass
   * - ``m1e_worse_first``, ``m1e_worse_last``
     - lines at 0.21 and 0.23 µm on the two sides, in both orders
     - FAIL, 0.210 µm at the worse side
     - M1.e
   * - ``m1e_both_wide_inside``, ``m1e_both_wide_past``
     - two 0.31 µm lines at 0.23 and 0.21 µm
     - pass, FAIL
     - pass, pass
   * - ``m1f_*``, ``m2f_*`` to ``m5f_*``
     - 0.61 and 0.59 µm beside a 10.1 µm line, run 10.1 µm, and 0.59 µm with a run of 9.9 µm (Metal1)
     - pass, FAIL, pass
     - pass, M\ *n*\ .f, pass
   * - ``m2f_both_wide_past``
     - two 10.1 µm Metal2 lines at 0.59 µm
     - FAIL
     - pass
   * - ``m2e_*`` to ``m5e_*``
     - 0.25 and 0.23 µm beside a 0.40 µm line, run 1.1 µm
     - pass, FAIL
     - pass, M\ *n*\ .e
   * - ``tm2_inside``, ``tm2_past``, ``tm2_short_run``
     - 5.1 and 4.9 µm beside a 5.1 µm line, run 51 µm, and 4.9 µm with a run of 49 µm
     - pass, FAIL, pass
     - pass, TM2.bR, pass
   * - ``tm2_both_wide_past``
     - two 5.1 µm lines at 4.9 µm
     - FAIL
     - pass
   * - ``tm2_ind``
     - ``tm2_past`` under IND
     - pass
     - pass
   * - ``garbled``, ``truncated``, ``two_tops``, ``no_cell``
     - text, a GDS cut short, two top cells, no cell
     - error, exit 2
     - error, exit 1
   * - the drawn cells
     - as built
     - pass
     - pass

The kit's deck ran on the five cells drawn at commit 31df17b through ``rules/kit_deck.py``, and on all 20 cells of commit 7e151ea through ``signoff run signoff/dac8.toml --only drc,lvs,pex``, which found no violation.
The two agree on every drawn cell, so no cell of ours needed a ruling.
They differ on six cases, and in each the kit's deck passes a layout that the rule text forbids.

- The deck flags an N+ area only when the whole area lies outside every tie grown by 20 µm (``nact_fet.not_interacting``). The rule asks for every portion of N+ Activ, so an area that straddles the 20 µm line passes the deck (``lub_past``, ``lub_ring_past``).
- The deck grows the ties by 40 steps of a 0.5 µm octagon. The result reaches 20 µm along the axes and the diagonals but 21.65 µm at 22.5°, so N+ up to 1.65 µm beyond the limit passes in those directions (``lub_oblique``).
- For M1.e, Mn.e, M1.f, Mn.f and TM2.bR the deck checks all metal against the wide lines with KLayout's ``sep``, which is shielded by default. Where both lines are wide, the facing edge of the second line lies on both layers and shields the pair, so nothing is reported (``m1e_both_wide_past``, ``m2f_both_wide_past``, ``tm2_both_wide_past``). The same check with ``transparent`` reports the pair. We check the wide lines against each other in a check of their own.

Signoff's DRC runs this deck, so until the kit changes these three kinds of layout are caught only by ``make rules``.
The deck also prints half the rule's width in its messages for the spacing rules (for example "wider than 0.15 µm" for M1.e), while it checks the full width.
