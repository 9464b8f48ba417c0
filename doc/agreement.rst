Agreement of the model with ngspice
===================================

The pytest suite in ``tests/agreement/`` holds the figures of ``bohtap predict`` to ngspice on the dac8 schematic netlist.
Python only runs the decks and compares. Every figure it compares is printed either by ``bohtap predict`` and ``bohtap measure`` or by an ngspice deck.
Every run is at ``tt``, except that the settling step is also run at ``ss_hot``.
``make test`` runs the suite after ``cargo test``, once the sweep in ``build/ron`` and the netlist are made.

Runs
----

One session fixture starts every run at once on a pool with a worker for each core, at most 8. ``AGREEMENT_WORKERS`` can set fewer.
Each run has its own folder under ``build/agreement/runs/``. It holds the kit's ``.spiceinit`` with ``set num_threads=1`` appended, and the deck with its title line first, followed by the header of ``tb/header.sh`` and an ``.include`` of the netlist that ``bohtap netlist`` wrote for that design.
The run fails when ngspice exits non-zero, when its log holds an error line, or when a figure is missing or is not a finite number.

.. list-table::
   :header-rows: 1

   * - deck
     - runs
     - figures
   * - ``tb/rout.sp``
     - 1
     - ``rout_ohm_C``, \|V(OUT)\| for 1 A AC into OUT at 1 Hz, codes 0, 64, 128, 136, 200, 255
   * - ``tb/noise_points.sp``
     - 1
     - ``noise_nv_C_1k`` and ``noise_nv_C_100k`` from ``.noise``, codes 128 and 136
   * - ``tb/carry.sp``
     - 4, on ``design/dac8.toml`` and the copies ``rle_zero``, ``rle_double`` and ``quarter``
     - ``dnl_lsb_node_K`` by ``bohtap measure carry --each``
   * - ``tb/midscale.sp``
     - 60, seeds 1 to 60 with the kit's mismatch sections
     - operating points at codes 0, 128 and 255 at reltol = 1e-7, then ``inl_128_lsb_sigma`` of all 60 by ``bohtap measure midscale``
   * - ``tb/settle.sp``
     - 2, ``tt`` and ``ss_hot``
     - ``t_0_136_ns`` by ``bohtap measure settle``
   * - ``tb/static.sp``
     - 2, on ``tests/cases/design/tree.toml`` as built and with the fault ``tree_swap``
     - ``monotonic`` by ``bohtap measure static``

The Rout deck reads the resistance at 1 Hz, where the 1 pF load is about 160 GΩ.

Bounds
------

.. list-table::
   :header-rows: 1

   * - figure
     - model
     - ngspice
     - bound
   * - Rout at codes 0, 64, 128, 136, 200, 255
     - ``rout_ohm_C``
     - ``rout_ohm_C``
     - 10 % of ngspice
   * - Eq. 19 at code 136
     - ``rout_eq_ohm_136``
     - ``rout_ohm_136``
     - 10 % of ngspice
   * - major-carry DNL on the design, each of 15 carries
     - ``carry_dnl_lsb_K``
     - ``dnl_lsb_node_K``
     - 0.05 LSB
   * - major-carry DNL on each copy, each of 15 carries
     - ``carry_dnl_lsb_K``
     - ``dnl_lsb_node_K``
     - 15 % of that copy's largest measured \|DNL\|
   * - INL sigma at code 128
     - ``inl_sigma_lsb``
     - ``inl_128_lsb_sigma``
     - model / ngspice from 0.7 to 1.4
   * - noise at 128 and 136, 100 kHz and 1 kHz
     - ``noise_nv_C_F``
     - ``noise_nv_C_F``
     - 10 % of ngspice
   * - settling 0 to 136 at ``tt`` and ``ss_hot``
     - ``settle_ns_0_136``
     - ``t_0_136_ns``
     - 20 % of ngspice

Results
-------

The figures below come from ``make test`` in the clean-clone CI run at commit b89cab4, on the design with R_C = 1071.9 Ω and R_F = 3999.4 Ω, where pytest passed 233 of 234 tests (this suite with the deck tests, and the tests of our own rules) and none is marked as a known miss.
The one that failed was the deck test ``iref_short_ramp``, whose patch no longer applied to ``tb/iref.sp`` after its ``tran`` lines changed. It was written again at the next commit, and it reads no figure of this suite.
The run of pytest took 174 s there with 8 workers.
The suite writes every comparison of a run to ``build/agreement/comparisons.txt``.

.. list-table::
   :header-rows: 1

   * - figure
     - model
     - ngspice
     - difference
     - bound
   * - Rout, code 0
     - 2004.8 Ω
     - 2005.4 Ω
     - −0.03 %
     - 10 %
   * - Rout, code 64
     - 5158.5 Ω
     - 5162.6 Ω
     - −0.08 %
     - 10 %
   * - Rout, code 128
     - 7128.3 Ω
     - 7130.2 Ω
     - −0.03 %
     - 10 %
   * - Rout, code 136
     - 21 588 Ω
     - 21 591 Ω
     - −0.02 %
     - 10 %
   * - Rout, code 200
     - 20 126 Ω
     - 20 123 Ω
     - +0.01 %
     - 10 %
   * - Rout, code 255
     - 2874.3 Ω
     - 2875.5 Ω
     - −0.04 %
     - 10 %
   * - Eq. 19 at code 136
     - 22 441 Ω
     - 21 591 Ω
     - +3.9 %
     - 10 %
   * - carry on the design, worst (node 8)
     - −0.2754 LSB
     - −0.2639 LSB
     - −0.012 LSB
     - 0.05 LSB
   * - carry on ``rle_zero``, worst (node 3)
     - −0.4744 LSB
     - −0.4581 LSB
     - −0.016 LSB
     - 0.099 LSB
   * - carry on ``rle_double``, worst (node 12)
     - 0.4973 LSB
     - 0.4594 LSB
     - +0.038 LSB
     - 0.069 LSB
   * - carry on ``quarter``, worst (node 12)
     - 1.3519 LSB
     - 1.1993 LSB
     - +0.153 LSB
     - 0.180 LSB
   * - INL sigma at code 128
     - 0.0863 LSB
     - 0.0686 LSB
     - ratio 1.26
     - 0.7 to 1.4
   * - noise at 128, 100 kHz
     - 10.87 nV/√Hz
     - 11.28 nV/√Hz
     - −3.7 %
     - 10 %
   * - noise at 128, 1 kHz
     - 13.12 nV/√Hz
     - 13.45 nV/√Hz
     - −2.4 %
     - 10 %
   * - noise at 136, 100 kHz
     - 18.92 nV/√Hz
     - 19.29 nV/√Hz
     - −1.9 %
     - 10 %
   * - noise at 136, 1 kHz
     - 20.32 nV/√Hz
     - 20.66 nV/√Hz
     - −1.7 %
     - 10 %
   * - settling 0 to 136, ``tt``
     - 141.3 ns
     - 139.4 ns
     - +1.3 %
     - 20 %
   * - settling 0 to 136, ``ss_hot``
     - 170.5 ns
     - 181.8 ns
     - −6.2 %
     - 20 %

The carry rows give the carry with the largest difference of each design. The 60 mismatch samples have a mean INL of −0.099 LSB at code 128 (``bohtap measure midscale`` on the run's 60 files).

Some rows leave less room than the others:

- On ``quarter`` the model reads about 10 to 13 % above ngspice at the carries of high Ron, and node 12 uses 85 % of its bound.
- The model's INL sigma is 1.26 times the spread of the 60 samples, more than twice the relative standard error of 60 samples (about 9 %). The model follows Eq. 7, which adds the coarse term (0.0648 LSB) and the fine term (0.0215 LSB) as worst cases. The two are independent, and their root sum of squares, 0.0683 LSB, is within 1 % of the spread. The two terms follow from the kit's rppd figures through Eq. 8 and 9, and their sum is the 0.0863 LSB that ``bohtap predict`` prints. The sizer keeps the sum, which is the larger.
- At 100 kHz ngspice reads 3.8 % above the model's √(4kT·Rout) at code 128 (4.5 % on the first design). The flicker term, which the model leaves out at 100 kHz, explained about 0.4 % of it on the first design, and the rest has not been looked into.

Patches
-------

Each file in ``tests/agreement/patches/`` is a deliberate test bug in bohtap's model, made with ``diff -ruN`` from an edited copy of ``src/``.
The suite copies ``src/``, ``Cargo.toml`` and ``Cargo.lock`` to ``build/agreement/patched/NAME``, applies the patch with ``patch -p1 --fuzz=0``, and builds the copy with ``cargo build --release --locked`` in the shared ``build/agreement/target``.
A patch test passes only when the copy's prediction fails a comparison that the unpatched model passes against the same ngspice figures.

.. list-table::
   :header-rows: 1

   * - patch
     - change
     - comparisons it failed in the run above
   * - ``ron_once``
     - Eq. 13 with (Ron + 2 R_LE) / R_F
     - 10 carries on ``rle_zero``, 10 on ``rle_double``, 14 on ``quarter``
   * - ``eq18_at_128``
     - Eq. 18 in place of the network at code 128
     - Rout at 128 (28 128 Ω, +295 %)
   * - ``inl_sigma_no_sqrt16``
     - Eq. 9 and the two halves left out of the INL sigma
     - INL sigma (ratio 5.03)
   * - ``thermal_doubled``
     - 8kT·Rout in place of 4kT·Rout
     - 100 kHz noise at 128 (+36 %) and 136 (+39 %)
   * - ``flicker_doubled``
     - twice the kit's kfn
     - 1 kHz noise at 128 (+12 %); 136 at 1 kHz (+4.7 %) and both 100 kHz figures still agree, as the test requires of the 100 kHz ones
   * - ``settle_tau_doubled``
     - every capacitance of the stepped network doubled
     - settling at ``tt`` (+102 %) and ``ss_hot`` (+87 %)

The doubled flicker term passes at code 136, where the flicker is a smaller share of the noise than at code 128.
On the design itself R_LE cancels the switch term, so ``ron_once`` can only be caught on the copies.

The tree select
---------------

The fault ``tree_swap`` of ``tests/faults/`` exchanges D0 and D1 where the fine select receives them. Signoff runs it on the sized design, which has the decoded select, so the suite also runs it on the tree copy ``tests/cases/design/tree.toml``.
The patch changes the netlist writer, so the suite builds a patched copy in ``build/agreement/faults/tree_swap`` and writes the copy's netlist with that copy's ``bohtap netlist``.
``test_tree_swap_breaks_monotonicity_of_the_tree`` expects ``monotonic = 1`` from ``static`` at ``tt`` without the patch and ``monotonic = 0`` with it, and fails on a flag that is missing or other than 0 or 1.
It is no comparison with the model, and ``tree_swap.patch`` stays out of ``tests/agreement/patches/``, so the patch tests above do not take it up.
The run with the patch is queued after the two settle runs, so that with two workers its build is done before it starts.

Not covered
-----------

- Only ``tt`` is run, and ``ss_hot`` for settling. No comparison is made at a lifted VREFL or on a tree-select design, where only monotonicity is tested.
- The settling comparison covers the step 0 to 136 only, although ``tb/settle.sp`` runs all 12 steps.
- Noise is compared at codes 128 and 136 only.
