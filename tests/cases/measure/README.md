# Measure inputs

These files were written for the tests in `tests/measure.rs` and do not come from a simulation.
Every file but `empty.txt` is laid out like the `static.dat` that `tb/static.sp` writes, with the comment line first and then one "code volts" line per code on an ideal ramp of 1.2 V / 256 per code.
Each file carries one fault, which `bohtap measure static` must refuse with a message. `nan.txt`, `word.txt` and `empty.txt` also stand for a garbled mismatch sample of `bohtap measure midscale`.

| File | Fault |
|------|-------|
| `empty.txt` | no bytes at all |
| `nan.txt` | code 100 reads `nan` (line 102) |
| `codes_255.txt` | code 200 is left out |
| `word.txt` | code 17 reads `vout` in place of a voltage (line 19) |

The curves that the tests need to pass are built by the tests themselves and are written under the target directory.
