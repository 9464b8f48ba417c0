# OUT before and after KLU and `save out`

These files are OUT by code from ngspice runs of `tb/static.sp` and `tb/carry.sp` on the netlist of commit a86fd28 (`make netlist`), before the decoders were predecoded.
`_before` is the deck of a86fd28 and `_after` the deck with `.options klu` and `save out`.

The `.dat` files without `_full` were written by the decks themselves and copied unchanged from the run folders of

    signoff sim signoff/dac8.toml static --corner CORNER --schematic --samples 0 --at vrefl=0 -j 1 --out build/h17/TAG

(and `carry` at `tt`), once on each deck. The old `static` deck ran at `tt` without `--at vrefl=0`, which also runs VREFL at 50 mV, and its file is that of the run at 0 V.
The deck's `echo` prints OUT to six significant digits, which is 10 uV above 1 V, about 0.002 LSB.

The `_full` files hold the same points at 13 digits.
Each comes from the same run folder with one line `wrdata out_points.txt vout` added after `let vout = v(out)`, run by `ngspice -b run.sp` with the `.spiceinit` of that signoff run (through `SPICE_USERINIT_DIR`), and converted by `python3 points.py static out_points.txt` (or `carry`).
Every `_full` value rounds to the one in the matching file without `_full`.

The files are not edited; a change is made by repeating those steps.
`klu_decks_agree_with_the_sparse_solver` in `tests/measure.rs` holds every pair within 0.002 LSB with `bohtap measure agree`.
