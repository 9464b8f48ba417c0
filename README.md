# bohtap

bohtap sizes and generates two-stage resistor-string DACs on IHP SG13G2.
Its first product is `dac8`, an 8-bit voltage-scaling DAC (4 coarse and 4 fine bits, VREF = 1.2 V, unbuffered, 1 pF load), meant as an on-chip weight and threshold source for neuromorphic tiles.
One typed Rust description of each cell gives both its SPICE subcircuit and its layout, so the two cannot drift apart.

## Commands

| command | what it does |
|---|---|
| `make` | builds bohtap and writes every cell's netlist (`build/cells/`) and the drawn cells' GDS (`build/gds/`) from `design/dac8.toml` |
| `make test` | runs every test: `make rules`, `make check-layout`, `cargo test`, then the agreement suite of `tests/agreement/` (pytest in a virtual environment under `build/venv`, which it makes) against the sweep and the netlist, and the tests of our own rules in `tests/rules/` |
| `make rules` | measures LU.b and the wide-line spacings on every GDS in `build/gds/` with `rules/own_rules.py`, and fails when a cell misses (doc/own_rules.rst) |
| `make check-layout` | runs `bohtap check-layout` on the two strings that `make` drew |
| `make ramp` | runs the `iref` deck at every corner on the netlist of the design in hand (`tb/ramp.sh`) and writes the ramp terms of the VREF current to `build/ramp/CORNER.txt` |
| `make iref-start` | runs `tb/iref_start.sp` at every corner on the netlist of the design in hand (`tb/iref_start.sh`), with the load starting at the balance of leakage, at 0 V and at VREF, and prints the VREF current of the VDD ramp and of a step from code 0 to 255 from each start; outside CI |
| `make design` | runs the switch sweep (`make ron`, `build/ron/`) and then `bohtap size`, which reads the ramp terms of `make ramp` and writes `design/dac8.toml` and `design/dac8.report` |
| `make signoff` | runs `signoff run signoff/dac8.toml` on what `make` built |
| `make crossings` | runs `static` and `settle` at the 18 corner crossings of `tb/crossings.txt` into `build/crossings/`, then `bohtap crossings`, which writes `doc/crossings.rst` |
| `make mc` | runs `static` for 500 fixed seeds with the kit's mismatch at every corner into `build/mc/CORNER/SEED` (resumable, seed 1 at every corner first), then `make mc-units` and `make mc-summary`; outside CI |
| `make mc-units` | runs the static sweep at `tt` with seed 1 and without mismatch, and `bohtap mc-units` compares the two units of coarse segment 8 |
| `make mc-summary` | `bohtap mc`, which writes `doc/monte_carlo.rst` from the samples that have run so far |
| `bohtap measure static FILE` | prints INL, DNL and monotonicity from the OUT voltages that the static deck wrote |
| `bohtap measure carry FILE` | prints the worst major-carry DNL from what the carry deck wrote, and with `--each` the DNL of every carry (`dnl_lsb_node_K`) |
| `bohtap measure settle DIR` | prints the settling time of each of the 12 steps and the worst, from what the settle deck wrote, and exits non-zero on a step whose two operating points lie less than 0.5 LSB apart, or whose wave does not start within 0.5 LSB of the first and end within 0.5 LSB of the second |
| `bohtap measure midscale FILE...` | prints the mean and sample sigma of the INL at code 128 over mismatch samples, one file of `code volts` lines a sample, endpoint fit of codes 0 and 255 |
| `bohtap measure agree BEFORE AFTER --within N` | prints the largest change of OUT between two runs of a deck over the same codes, in LSB of the endpoints of BEFORE, and the code where it lies; exits non-zero past N LSB, or on codes that differ between the files |
| `bohtap check-layout FILE` | prints our own layout rules of a string cell's GDS, one line a rule (guard ring closed around every unit and on VSS, a dummy at both ends of every row, the two units of each segment and the two end resistors point-symmetric about the array centre within 5 nm, links of equal length within 0.1 um), and the stub length of each string end; exits non-zero on a miss or a GDS it cannot read |
| `bohtap predict --design FILE --corner NAME` | prints the model's figures for a design at one corner with VREFL at 0 V (Rout, Eq. 18 at code 136, the 15 carries by Eq. 13, the mid-scale INL sigma, noise at 100 kHz and 1 kHz, settling of 0 to 136), from `build/ron` and the specification unless `--sweep` and `--limits` say otherwise |

`design/dac8.toml` and `design/dac8.report`, the sizer's predicted figure of every row at every corner, are generated and committed; CI measures the ramp terms on the committed design, rebuilds both from a fresh sweep and those terms, and fails when either differs.
`design/dac8.toml` is never edited by hand. A figure that misses is mended through the sizer.

## Cells

`bohtap netlist` writes one subcircuit file per cell into `build/cells/`, every size taken from `design/dac8.toml`.

| cell | contents | ports |
|---|---|---|
| `rc_unit` | one coarse rppd unit at the sized length (4 × 8 um, about 536 Ω); two in series make a coarse segment | A, B, VSS |
| `rf_unit` | one fine rppd unit at the sized length (0.5 × 7.6 um, about 4.0 kΩ) | A, B, VSS |
| `rle` | end resistor of the fine string at the sized length (0.5 × 1.285 um, about 793 Ω) | A, B, VSS |
| `tg_wW_lL_fF` | transmission gate, NMOS W um and PMOS 2W um at L nm in F fingers each, one for every switch size the design uses | A, B, GN, GP, NW, VSS |
| `inv` | inverter on VDD, NMOS 1 um and PMOS 2 um at L = 0.13 um | IN, OUT, VDD, VSS |
| `inv2` | inverter on VDD at twice those widths, NMOS 2 um and PMOS 4 um, the most the gate row holds; it drives a decoder output's switch gates | IN, OUT, VDD, VSS |
| `nand2`, `nor2` | NAND and NOR on VDD at L = 0.13 um, the series devices twice as wide (NMOS 2 um and PMOS 2 um, NMOS 1 um and PMOS 4 um) | A, B, OUT, VDD, VSS |
| `inv_ref` | PMOS gate driver on VREFH, NMOS 1/0.5 um and a weak PMOS pull-up of 0.3/0.5 um | IN, OUT, VREFH, VSS |
| `predecoder` | 2-to-4 predecoder: an inverter pair for each address bit and four NAND2, output Pk low when A1 A0 = k | A1, A0, P0 to P3, VDD, VSS |
| `dec_slice` | one output of a 4-to-16 decoder: a NOR2 of two predecoded lines, an `inv` and an `inv2` to its NMOS-gate drive GN on VDD and an `inv_ref` to its PMOS-gate drive GP on VREFH | A, B, GN, GP, VDD, VREFH, VSS |
| `decoder` | 4-to-16 decoder: two `predecoder` (D3 D2 and D1 D0) shared by 16 `dec_slice`, slice k on line k / 4 of the first and k mod 4 of the second | D3 to D0, GN0 to GN15, GP0 to GP15, VDD, VREFH, VSS |
| `fine_select` | the decoded row (16 switches from the taps to OUT) or the 4-level tree, as the design chooses | T0 to T15, OUT, D3 to D0, VDD, VREFH, VSS |
| `coarse_string` | 32 `rc_unit` in one common-centroid row, a dummy `rc_unit` at both ends, links of one length and a guard ring (doc/strings.rst) | N0 to N16, VSS |
| `fine_string` | `rle`, 15 `rf_unit`, `rle` in one row, a dummy `rf_unit` at both ends and a guard ring; in a design with `r_le_ohm = 0` (a test copy only) each `rle` is a 1 mOhm metal link | BB, TB, T0 to T15, VSS |
| `coarse_switches` | the bottom-bus switch of nodes 0 to 15 and the top-bus switch of nodes 1 to 16, each as sized | N0 to N16, BB, TB, GN0 to GN15, GP0 to GP15, VREFH, VSS |
| `dac8` | the DAC | VREFH, VREFL, D7 to D0, OUT, VDD, VSS |

The gate, the PMOS gate and the NWell of a transmission gate are separate ports, because the PMOS gate driver and the switch NWells are tied to VREFH.
Every device is drawn by bohtap from the SG13G2 layout rules and the kit's layer map; no kit cell or PCell output is placed.
The leaf cells at the sizes of `design/dac8.toml` (`rc_unit`, `rf_unit`, `rle`, every transmission gate the design uses, `inv_ref`, `inv`, `inv2`, `nand2`, `nor2`, `predecoder`, `dec_slice`) and both strings are drawn and are in signoff's library; a test holds that library to the cells that the design draws. `decoder`, `fine_select`, `coarse_switches` and `dac8` have a netlist only, and `dac8` is held to its schematic until its layout exists.

The logic gates share one row plan, with vertical gates over the NMOS and PMOS, rails on Metal1 and the same rail and track heights in every gate, so any two abut.
`predecoder` places its four inverters and four NAND2 in such a row. `dec_slice` places its NOR2, `inv` and `inv2` in a row and its `inv_ref` beside them, 1.8 um away because their NWells are on different nets (NW.b1).
In both, the joined nets rise on Metal2 to Metal3 tracks over the PMOS (four in `predecoder`, two in `dec_slice`, all inside the cell). The GDS is flat while the netlist stays hierarchical, and signoff's LVS flattens the schematic (24 and 10 transistors) and matches it to the extracted layout.
A decoder holds 208 transistors against 304 before predecoding, so dac8 has 512 instead of 704.

VREFL, the bottom of the coarse string, may be lifted from 0 V to 50 mV, over which the sizer holds every margin. `static`, `carry`, `noise` and `settle` run again with VREFL at 50 mV at every corner, as rows of our own in `signoff/dac8.toml` with the specification's limits. Designs for up to 0.3 V also meet the sizer's margins at more area, but no bench has run them (doc/sizing.rst).

## Testbenches

The decks in `tb/` are plain ngspice decks that signoff runs at every corner of the specification. The code comes from sources at VDD levels through the decoders, and OUT drives a 1 pF `cap_cmim`.

| bench | what it does | prints |
|---|---|---|
| `static` | all 256 codes as one DC sweep in Gray order at reltol = 1e-7, OUT written to `static.dat` | `inl_abs_max_lsb`, `dnl_abs_max_lsb`, `monotonic` (by `bohtap measure static`) |
| `carry` | codes 0, 255 and every 16k−1 and 16k, at reltol = 1e-7 | `dnl_abs_max_lsb`, `dnl_min_lsb` (by `bohtap measure carry`) |
| `noise` | `.noise` at codes 128, 119, 120, 135 and 136 | `vn_1k_nv`, the worst at 1 kHz |
| `settle` | the 12 steps of the specification with 1 ns edges, the start and final values from operating points at the same corner | `t_settle_ns` (by `bohtap measure settle`) |
| `iref` | the codes 0, 127, 128, 255 and every carry, VDD ramped from 0 V in 10 µs with VREF present at codes 0, 128 and 255, and VREF ramped in 10 µs with VDD at 0 V, in steps of at most 2 ns; the load starts each ramp at the balance of leakage | `iref_max_ua` |

INL and DNL use an endpoint fit. Settling runs from the 50 % point of the input edge to the last time OUT leaves ±0.5 LSB of the final value.
The decks hold VREFL at 0 V unless the parameter `vrefl` sets it.
The figures of each corner beside the sizer's predictions are in `doc/benches.rst`.

Three more decks serve the agreement suite and are not signoff benches: `rout.sp` (1 A AC into OUT at six codes), `noise_points.sp` (`.noise` at codes 128 and 136, 1 kHz and 100 kHz) and `midscale.sp` (codes 0, 128 and 255, for the INL sigma over mismatch samples).
`iref_start.sp` is a study outside CI and signoff (`make iref-start`): the VDD ramp of `iref` at code 255 from a load at the balance of leakage, at 0 V and at VREF, and a step from code 0 to 255 at full VDD. From 0 V it misses the VREF current limit at the cold slow corners (`bohtap:iref:discharged_load` in `signoff/pending`).
`tb/header.sh` writes the model and corner lines of every run that we make ourselves, outside signoff.

## Tools

bohtap needs Rust (cargo), GNU make, python3 with venv and pip access to PyPI (for numpy and pytest), `patch`, ngspice 45, KLayout, Magic and Netgen with the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine.
`signoff` runs DRC on the kit's KLayout deck, LVS with Magic and Netgen, extraction, and the specification's benches over its corners.
Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

`signoff/dac8.limits.toml` is the locked specification of `dac8`, and `signoff/syn.limits.toml` and `signoff/lif.limits.toml` are those of the synapse and the neuron of the next release. All three are equal copies made with `rsync -rl --exclude pending ../shared/lock/ .`, and are never edited here.
No package named in the specification had to be replaced.

## Documents

- `doc/design_review.rst`, the findings on the plan and the test or run that covers each
- `doc/strings.rst`, how the two strings are placed, linked and ringed, and the figures of `bohtap check-layout` on them
- `doc/vrefl_lift.rst`, the switch dead zone with a lifted VREFL
- `doc/switch_sweep.rst`, the transmission-gate characterisation
- `doc/rppd_noise.rst`, the flicker noise of the kit's rppd
- `doc/sizing.rst`, how the sizer chooses and what it predicts, and where the search for R_F stops
- `doc/agreement.rst`, the model's figures against ngspice and the patches that show each bound catches a factor of 2
- `doc/crossings.rst`, `static` and `settle` at the corner crossings (generated by `bohtap crossings`)
- `doc/monte_carlo.rst`, the Monte Carlo samples of `static` that `make mc` ran (generated by `bohtap mc`)
- `doc/benches.rst`, the benches' figures on the dac8 schematic at every corner beside the predictions
- `doc/own_rules.rst`, our own measurement of LU.b and the wide-line spacings, and where the kit's deck misses them
