# bohtap

bohtap sizes and generates two-stage resistor-string DACs on IHP SG13G2.
Its first product is `dac8`, an 8-bit voltage-scaling DAC (4 coarse and 4 fine bits, VREF = 1.2 V, unbuffered, 1 pF load), meant as an on-chip weight and threshold source for neuromorphic tiles.
One typed Rust description of each cell gives both its SPICE subcircuit and its layout, so the two cannot drift apart.

## Commands

| command | what it does |
|---|---|
| `make` | builds bohtap and writes every cell's netlist (`build/cells/`) and GDS (`build/gds/`) |
| `make test` | runs every test |

Beside these, `make ron` characterises the transmission gate over a grid of sizes at every corner with ngspice (`build/ron/`), `make design` runs it and then `bohtap size`, which writes `design/dac8.toml`, and `make signoff` runs `signoff run signoff/dac8.toml` on what `make` built.
`design/dac8.toml` and `design/dac8.report`, the sizer's predicted figure of every row at every corner, are generated and committed; CI rebuilds both from a fresh sweep and fails when either differs.

## Cells

| cell | contents | ports |
|---|---|---|
| `rc_unit` | one coarse rppd unit, 4 × 5.5 um, about 375 Ω; two in series make a coarse segment | A, B, VSS |
| `rf_unit` | one fine rppd unit, 0.5 × 7.4 um, about 4 kΩ | A, B, VSS |
| `tg_w4_l130_f2` | transmission gate, NMOS 4 um and PMOS 8 um at L = 0.13 um, two fingers each | A, B, GN, GP, NW, VSS |
| `tg_w16_l300_f4` | transmission gate, NMOS 16 um and PMOS 32 um at L = 0.3 um, four fingers each | A, B, GN, GP, NW, VSS |
| `inv_ref` | PMOS gate driver, an inverter supplied from VREFH | IN, OUT, VREFH, VSS |

The gate, the PMOS gate and the NWell of a transmission gate are separate ports, because the PMOS gate driver and the switch NWells are tied to VREFH.
Every device is drawn by bohtap from the SG13G2 layout rules and the kit's layer map; no kit cell or PCell output is placed.

VREFL, the bottom of the coarse string, may be lifted from 0 V to 50 mV, over which the sizer holds every margin. Designs for up to 0.3 V also meet the margins at more area, but no bench measures a lifted VREFL yet (doc/sizing.rst).

## Tools

bohtap needs Rust (cargo), GNU make, ngspice 45, KLayout, Magic and Netgen with the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine.
`signoff` runs DRC on the kit's KLayout deck, LVS with Magic and Netgen, extraction, and the specification's benches over its corners.
Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

`signoff/dac8.limits.toml` is the locked specification, an equal copy made with `rsync -rl --exclude pending ../shared/lock/ .`, and is never edited here.
No package named in the specification had to be replaced.

## Documents

- `doc/design_review.rst`, the findings on the plan and the test or run that covers each
- `doc/vrefl_lift.rst`, the switch dead zone with a lifted VREFL
- `doc/switch_sweep.rst`, the transmission-gate characterisation
- `doc/rppd_noise.rst`, the flicker noise of the kit's rppd
- `doc/sizing.rst`, how the sizer chooses and what it predicts
