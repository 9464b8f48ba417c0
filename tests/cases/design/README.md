# Design files

`good.toml` is the output of `bohtap size` on the full sweep of one run, kept as it was written.
Every other file is a copy of it with one line changed, which the design reader must refuse.
`first_sizing.toml` is the design that `make design` wrote before the select path entered the nodal solve, kept as it was committed, for the comparison with the second simulation of that design.
