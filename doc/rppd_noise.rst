Flicker noise of rppd
=====================

The kit's ``rppd`` subcircuit holds one ``r3_cmc`` instance and hands it W = w + 0.006 µm and L = l.
The model adds its own xw = 0.006 µm, so at ``res_typ`` (260 Ω/sq) the body is R_body = 260·l/(w + 0.012) Ω with w and l in µm.
Each end adds rc = 35 Ω·µm/w, so the terminal resistance is R = R_body + 70/w.
Only the body carries 1/f noise.
With ``sw_fngeo`` = 0 the model's body current noise is kfn·(I/W)^afn·(W/L)/f^bfn, where W and L are the instance values converted to micrometres.
The end resistances add thermal noise only.

Formula
-------

The flicker part of the voltage noise density across the resistor is

.. code-block:: text

   S_V,1/f(f) = kfn · I^afn · (w + 0.006)^(1 − afn) · R_body² / (l · f^bfn)
   R_body     = R − 70/w

with I in A, drawn w and l in µm, R and R_body in Ω and f in Hz, which gives V²/Hz.
The kit sets kfn = 4.601e-11, afn = 1.886 and bfn = 0.9963.
The thermal part is 4kTR with the full terminal resistance R, ends included.

Over the eight points below the formula lies within 3 ppm of the simulated flicker part (worst ratio 0.999997, at w = 0.5 µm, l = 7.4 µm, I = 0.3 µA).
Shorter forms are off by more:

- R in place of R_body reads 5 to 16 % high (1.050 to 1.155 here), because the ends take no part in the 1/f noise.
- The drawn w in place of w + 0.006 µm reads 0.1 % high at w = 4 µm and 1.1 % high at w = 0.5 µm.
- S_I = kfn·I^afn/(w·l·f^bfn) does not follow the model's width scaling. With w and l in µm it gives 0.90 to 1.26 of the simulation, and in metres it is about 1e12 too large.

Run
---

``tb/rppd_noise.sp`` drives one ``rppd`` with an ideal DC current source into its top terminal.
The bottom terminal and ``bn`` are at 0 V, the models are ``res_typ`` from ``cornerRES.lib`` and the temperature is 27 °C.
For each point the deck takes R = V/I from an operating point and the output noise density from ``.noise`` at 1, 10 and 100 kHz.
The flicker part at 1 kHz is S(1 kHz) − 4kTR.
The deck prints every figure as a ``name = number`` line, including the formula and its ratio to the simulation.

The deck is run in its own folder with one thread:

.. code-block:: sh

   mkdir -p build/rppd_noise && cd build/rppd_noise
   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
   PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b ../../tb/rppd_noise.sp > rppd_noise.log

It ran in 0.04 s with ngspice-45.

Results
-------

Densities are in V²/Hz.

.. list-table::
   :header-rows: 1

   * - w (µm)
     - l (µm)
     - I (µA)
     - R (Ω)
     - S at 1 kHz
     - S at 100 kHz
     - 4kTR
     - flicker at 1 kHz
     - formula / flicker
   * - 4
     - 5.5
     - 10
     - 373.931
     - 6.31676e-18
     - 6.19951e-18
     - 6.19831e-18
     - 1.18451e-19
     - 0.999999
   * - 4
     - 5.5
     - 30
     - 373.931
     - 7.13887e-18
     - 6.20788e-18
     - 6.19831e-18
     - 9.40565e-19
     - 1.000000
   * - 4
     - 5.5
     - 100
     - 373.931
     - 1.53087e-17
     - 6.29098e-18
     - 6.19831e-18
     - 9.11042e-18
     - 0.999999
   * - 0.5
     - 7.4
     - 0.3
     - 3897.81
     - 6.46926e-17
     - 6.46113e-17
     - 6.46105e-17
     - 8.21420e-20
     - 0.999997
   * - 0.5
     - 7.4
     - 1
     - 3897.81
     - 6.54061e-17
     - 6.46186e-17
     - 6.46105e-17
     - 7.95635e-19
     - 0.999999
   * - 0.5
     - 7.4
     - 3
     - 3897.81
     - 7.09283e-17
     - 6.46748e-17
     - 6.46105e-17
     - 6.31778e-18
     - 0.999999
   * - 4
     - 11
     - 100
     - 730.362
     - 3.03274e-17
     - 1.22919e-17
     - 1.21065e-17
     - 1.82208e-17
     - 0.999999
   * - 0.5
     - 3.7
     - 1
     - 2018.91
     - 3.38634e-17
     - 3.34696e-17
     - 3.34656e-17
     - 3.97817e-19
     - 0.999999

R did not move with the current to six digits, and it equals 260·l/(w + 0.012) + 70/w at every point.

Thermal part
------------

The 100 kHz point is not purely thermal. S(100 kHz)/4kTR ranges from 1.00001 (w = 0.5 µm, 0.3 µA) to 1.0153 (w = 4 µm, l = 11 µm, 100 µA).
We therefore also fit the white part from the 1 kHz and 100 kHz points with the kit's bfn.
That white part equals 4kTR to the six digits printed at every point, which also confirms the 1/f slope.
Note that 4kT uses the model's Boltzmann constant (1.3806505e-23 J/K, NIST 2004), which is 1 ppm above the current value.
With the current value the flicker part at 0.3 µA moves by 0.09 %, because it is only 0.13 % of the total there.

Limits
------

- Only ``res_typ`` at 27 °C was run, with ``bn`` and the bottom terminal at 0 V. The model's kfn has no temperature coefficient (tc1kfn = 0), but R_body and the ends have their own, so R must be taken at the temperature of use.
- Self-heating is off in the kit's subcircuit (sw_et = 0) and was not looked at.
- The ratio check covers the eight points above and no other size or current.
