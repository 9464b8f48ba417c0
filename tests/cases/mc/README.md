# Monte Carlo inputs

These files were written for the tests in `tests/mc.rs` and do not come from a simulation.
The `figures_*` files are laid out like the `static.figures` that `bohtap measure static` writes into a sample folder of `make mc`, and the `units_*` files like the `units.dat` that `tb/mc_units.sp` writes.
Each file carries one fault, which `bohtap mc` and `bohtap mc-units` must refuse with a message.

| File | Fault |
|------|-------|
| `figures_empty.txt` | no bytes at all |
| `figures_word.txt` | `inl_abs_max_lsb` reads `high` |
| `figures_no_dnl.txt` | `dnl_abs_max_lsb` is left out |
| `figures_twice.txt` | `inl_abs_max_lsb` appears twice |
| `figures_unknown.txt` | a `t_settle_ns` line, which the static bench does not print |
| `figures_nan.txt` | `dnl_abs_max_lsb` reads `NaN` |
| `figures_half.txt` | `monotonic` reads 0.5 |
| `figures_code.txt` | `inl_worst_code` reads 300 |
| `figures_no_equals.txt` | the first line has no `=` |
| `units_word.dat` | code 1 reads `drop` in place of a voltage |
| `units_negative.dat` | the drop across XR8_1 is negative at code 1 |
| `units_twice.dat` | code 0 appears twice |
| `units_short.dat` | codes 2 to 255 are left out |
| `units_nodes.dat` | the node voltages N8, M8 and N9 of an earlier layout, four columns where three belong |

The sample folders, curves and ratios that the tests need to pass are built by the tests themselves under the target directory.

`bin/ngspice` stands in for ngspice when the tests run `tb/mc.sh`. It refuses a run folder whose `.spiceinit` lacks `set num_threads=1` or a call without `PDK=ihp-sg13g2`, prints the log named by `FAKE_LOG`, copies the file named by `FAKE_DATA` to `static.dat` and exits with `FAKE_STATUS`.
The three `log_*` files are what it prints, laid out after the messages of ngspice 45.

| File | Run |
|------|-----|
| `log_clean.txt` | a run without convergence notes |
| `log_source_stepping.txt` | both gmin stepping methods fail and source stepping completes, as at `ss_hot` seed 2; the run must pass |
| `log_no_solution.txt` | source stepping fails as well and the DC solution fails; the run must fail |
