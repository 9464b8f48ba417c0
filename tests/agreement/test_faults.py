import agreement as a


# TREE SELECT
def test_tree_swap_breaks_monotonicity_of_the_tree(suite):
    plain = suite.ngspice("static_tree")
    swapped = suite.ngspice("static_tree_swap")
    assert a.monotonic(plain, "static on tree"), f"the tree copy is not monotonic without tree_swap: {plain}"
    assert not a.monotonic(swapped, "static on tree with tree_swap"), f"tree_swap leaves the tree monotonic: {swapped}"
