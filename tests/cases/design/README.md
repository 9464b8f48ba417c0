# Design files

`good.toml` is the output of `bohtap size` on the full sweep of one run, kept as it was written.
The files named below are kept for their own reasons. Every other file is a copy of `good.toml` with one line changed, which the design reader must refuse.
`first_sizing.toml` is the design that `make design` wrote before the select path entered the nodal solve, kept as it was committed, for the comparison with the second simulation of that design.
`tree.toml` is `design/dac8.toml` with `style = "tree"`, written for the netlist test of the tree select and for the run of `tree_swap` on a tree design; `bohtap size` did not choose it.
