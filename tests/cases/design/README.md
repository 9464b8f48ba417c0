# Design files

`good.toml` is the output of `bohtap size` on the full sweep of one run, kept as it was written.
The files named below are kept for their own reasons. Every other file is a copy of `good.toml` with one line changed, which the design reader must refuse.
`first_sizing.toml` is the design that `make design` wrote before the select path entered the nodal solve, kept as it was committed, for the comparison with the second simulation of that design.
`tree.toml` is `design/dac8.toml` with `style = "tree"`, written for the netlist test of the tree select and for the run of `tree_swap` on a tree design; `bohtap size` did not choose it.
`no_rle_unit.toml` is `good.toml` without its `[rle_unit]` table, which the reader must refuse because its `r_le_ohm` is not 0.

## Copies for the carry proof

On `design/dac8.toml` R_LE cancels the switch term of Eq. 13, so the comparison of the carry model with ngspice cannot tell Ron counted once from Ron counted twice there.
These three copies of `design/dac8.toml` move that term, and each changes only the keys named here. `tests/copies.rs` holds them to that, so they fail once the sizer changes the design and must then be made again from it.

| File | Change | Why |
|------|--------|-----|
| `rle_zero.toml` | `r_le_ohm = 0.0` and no `[rle_unit]` | the whole switch term shows at every carry; the netlist and the model both tie the fine string's ends to the buses through 1 mOhm metal links |
| `rle_double.toml` | `[rle_unit]` 0.5 x 2.845 um, `r_le_ohm = 1584.7` | R_LE overshoots by its own value; the length is `Rppd::length_for` at `res_typ` for twice 792.5 ohm, and `r_le_ohm` is the nominal resistance of that unit |
| `quarter.toml` | every switch width divided by 4 | Ron about four times as large; w1 has no quarter in the grid, so the two w1_l130 switches (bottom node 0, top node 16, in no carry) take w0p5_l130, the smallest |

None of them is a sized design or is signed off.
`w8_l300.toml` is `design/dac8.toml` with every switch w8_l300, the one size of the `ron_dr8` sweep besides w32_l300, for the hand calculations of `bohtap predict` in `tests/predict.rs`.
