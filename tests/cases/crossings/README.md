# Crossing inputs

These files were written for the tests in `tests/crossings.rs` and do not come from a simulation.

`lists/two.txt` lists two crossings, `ss_wcs_cold_lv` (the conditions of the signoff corner `ss_cold_rc`) and `fs_typ_hot_hv`.
`runs/` holds a figures file for each of their two benches, laid out as `tb/crossing.sh measure` writes them: the run's conditions and times, then the lines of `bohtap measure`.
Every figure in them meets its row of `signoff/dac8.limits.toml`.
The tests copy `runs/` under the target directory and change single figures there to reach each limit.

Each file in `garbled/` is a copy of a figures file of `ss_wcs_cold_lv` (the static one for `static_*`, the settle one for `settle_*`) with one fault, which `bohtap crossings` must refuse.

| File | Fault |
|------|-------|
| `static_backwards.txt` | the run finishes before it starts |
| `static_empty.txt` | no bytes at all |
| `static_half_monotonic.txt` | `monotonic = 0.5` |
| `static_nan.txt` | `inl_abs_max_lsb = NaN` |
| `static_negative.txt` | `dnl_abs_max_lsb = -0.104` |
| `static_no_equals.txt` | `dnl_abs_max_lsb 0.104`, without `=` |
| `static_no_finish.txt` | no `finished` line |
| `static_no_monotonic.txt` | no `monotonic` line |
| `static_other_process.txt` | a run at `tt`, where the list gives `ss` |
| `static_other_vdd.txt` | a run at 1.32 V, where the list gives 1.08 V |
| `static_twice.txt` | `dnl_abs_max_lsb` a second time |
| `static_word.txt` | `dnl_abs_max_lsb = low` |
| `settle_extra_step.txt` | a step 1 to 2, which the bench does not make |
| `settle_missing_step.txt` | no step 0 to 8 |
| `settle_not_slowest.txt` | `t_settle_ns` is 172.5 ns while step 255 to 119 takes 176.4 ns |
| `settle_two_values.txt` | `t_0_8_ns = 65.6 66.0` |
| `settle_unit.txt` | `t_0_120_ns = 1.68e+02ns` |

Each file in `lists/` other than `two.txt` is a copy of it with one fault.

| File | Fault |
|------|-------|
| `capital_name.txt` | a name in capitals |
| `comments_only.txt` | no crossing, only a comment and a blank line |
| `five_columns.txt` | a line without VDD |
| `name_twice.txt` | the name `ss_wcs_cold_lv` twice |
| `outside.txt` | VDD 1.5 V, above every corner of the specification |
| `point_twice.txt` | the conditions of `ss_wcs_cold_lv` under a second name |
| `res_cap_differ.txt` | res `wcs` with cap `bcs` |
| `text_vdd.txt` | VDD written `1.08V` |
| `unknown_process.txt` | the made-up process `nokit` |
