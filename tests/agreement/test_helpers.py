import math
import tomllib

import pytest

import agreement as a

CASES = a.ROOT / "tests" / "cases" / "agreement"
SCRATCH = a.BUILD / "cases"


def read(name, strict=True):
    return a.parse_figures((CASES / name).read_text(), name, strict)


# FIGURE LINES
def test_figures_are_read():
    figures = read("figures_good.txt")
    assert figures == {"rout_ohm_0": 2008.0, "rout_ohm_136": 18517.4, "carry_dnl_lsb_3": -0.0125}


@pytest.mark.parametrize(
    "name, reason",
    [
        ("figures_nan.txt", "not finite"),
        ("figures_inf.txt", "not finite"),
        ("figures_word.txt", "not a number"),
        ("figures_twice.txt", "printed twice"),
        ("figures_garbled.txt", "not a `name = number` line"),
    ],
)
def test_bad_figures_fail(name, reason):
    with pytest.raises(a.Failure, match=reason):
        read(name)


def test_loose_reading_skips_other_lines_only():
    assert read("figures_garbled.txt", strict=False) == {"rout_ohm_0": 2008.0}
    with pytest.raises(a.Failure, match="not finite"):
        read("figures_nan.txt", strict=False)


def test_an_empty_echo_is_a_missing_figure():
    figures = read("ngspice_empty_value.txt", strict=False)
    assert a.figure(figures, "rout_ohm_0", "log") == 2008.0
    with pytest.raises(a.Failure, match="no figure rout_ohm_64"):
        a.figure(figures, "rout_ohm_64", "log")


# COMPARISONS
COMPARISONS = tomllib.loads((CASES / "comparisons.toml").read_text())


@pytest.mark.parametrize("case", COMPARISONS["relative"])
def test_relative(case):
    c = a.relative("x", case["model"], case["ngspice"], case["tolerance"])
    assert c.passed == case["passes"], c.line()


@pytest.mark.parametrize("case", COMPARISONS["absolute"])
def test_absolute(case):
    c = a.absolute("x", case["model"], case["ngspice"], case["tolerance"])
    assert c.passed == case["passes"], c.line()


@pytest.mark.parametrize("case", COMPARISONS["ratio"])
def test_ratio(case):
    c = a.ratio("x", case["model"], case["ngspice"], case["low"], case["high"])
    assert c.passed == case["passes"], c.line()


def figure_comparison(case):
    m, n = case["model"], case["ngspice"]
    match case["name"]:
        case "rout":
            return a.rout({"rout_ohm_128": m}, {"rout_ohm_128": n}, 128)
        case "noise":
            return a.noise({"noise_nv_136_1k": m}, {"noise_nv_136_1k": n}, 136, "1k")
        case "settle":
            return a.settle({"settle_ns_0_136": m}, {"t_0_136_ns": n}, "tt")
        case "inl_sigma":
            return a.inl_sigma({"inl_sigma_lsb": m}, {"inl_128_lsb_sigma": n, "samples": 60})
    raise AssertionError(f"no figure {case['name']}")


@pytest.mark.parametrize("case", COMPARISONS["figure"])
def test_each_figure_has_its_own_bound(case):
    c = figure_comparison(case)
    assert c.passed == case["passes"], c.line()


@pytest.mark.parametrize("compare", [a.relative, a.absolute])
@pytest.mark.parametrize("model, ngspice", [(math.nan, 1.0), (1.0, math.nan), (math.inf, 1.0)])
def test_a_figure_that_is_not_finite_fails(compare, model, ngspice):
    with pytest.raises(a.Failure, match="not a finite number"):
        compare("x", model, ngspice, 0.1)


def test_ratio_of_nan_fails():
    with pytest.raises(a.Failure, match="not a finite number"):
        a.ratio("x", math.nan, 0.1, 0.7, 1.4)


def test_relative_to_zero_fails():
    with pytest.raises(a.Failure, match="no relative error"):
        a.relative("x", 1.0, 0.0, 0.1)


@pytest.mark.parametrize("values", [[0.1, -0.3], [-0.3, 0.1], [0.3, -0.1], [-0.1, 0.3]])
def test_largest_magnitude_in_either_order(values):
    assert a.largest_magnitude(values, "x") == 0.3


def test_largest_magnitude_of_nothing_fails():
    with pytest.raises(a.Failure, match="nothing"):
        a.largest_magnitude([], "x")


def test_carry_on_a_copy_is_held_to_its_largest_carry():
    measured = read("carry_copy.txt")
    assert a.carry({"carry_dnl_lsb_1": 0.519}, measured, 1, "rle_zero").passed
    assert not a.carry({"carry_dnl_lsb_1": 0.521}, measured, 1, "rle_zero").passed
    assert a.carry({"carry_dnl_lsb_8": -0.681}, measured, 8, "quarter").passed
    assert not a.carry({"carry_dnl_lsb_8": -0.679}, measured, 8, "quarter").passed


def test_carry_on_the_design_is_held_to_a_fixed_band():
    measured = read("carry_copy.txt")
    assert a.carry({"carry_dnl_lsb_8": -0.7501}, measured, 8, "dac8").passed
    assert not a.carry({"carry_dnl_lsb_8": -0.7499}, measured, 8, "dac8").passed


def test_carry_with_a_missing_node_fails():
    measured = read("carry_copy.txt")
    del measured["dnl_lsb_node_15"]
    with pytest.raises(a.Failure, match="dnl_lsb_node_15"):
        a.carry({"carry_dnl_lsb_1": 0.4}, measured, 1, "rle_double")


def test_midscale_of_the_wrong_count_fails():
    measured = {"inl_128_lsb_mean": 0.0, "inl_128_lsb_sigma": 0.07, "samples": 59}
    with pytest.raises(a.Failure, match="59 samples"):
        a.inl_sigma({"inl_sigma_lsb": 0.07}, measured)


# DECKS AND RUNS
def test_a_deck_without_a_title_line_fails():
    with pytest.raises(a.Failure, match="title line"):
        a.assemble(CASES / "no_title.sp", "* header\n", CASES / "empty.spice")


def test_the_title_line_stays_first():
    text = a.assemble(CASES / "good.sp", ".temp 27\n", CASES / "empty.spice")
    lines = text.splitlines()
    assert lines[0] == "* a divider whose operating point prints one figure"
    assert lines[1] == ".temp 27"
    assert lines[2] == f'.include "{CASES / "empty.spice"}"'


@pytest.fixture(scope="module")
def tt():
    return a.corners()["tt"]


def test_a_good_deck_runs(tt):
    output = a.simulate(SCRATCH / "good", CASES / "good.sp", tt, CASES / "empty.spice")
    assert a.figure(a.parse_figures(output, "good.sp", strict=False), "value", "good.sp") == pytest.approx(0.6)
    assert (SCRATCH / "good" / ".spiceinit").read_text().rstrip().endswith("set num_threads=1")


@pytest.mark.parametrize("deck, reason", [("unknown_subckt.sp", "exited 1"), ("control_error.sp", "Error")])
def test_a_failing_run_fails(tt, deck, reason):
    with pytest.raises(a.Failure, match=reason):
        a.simulate(SCRATCH / deck, CASES / deck, tt, CASES / "empty.spice")


def test_a_missing_ngspice_fails(tt, monkeypatch):
    monkeypatch.setenv("PATH", str(SCRATCH / "nothing"))
    with pytest.raises(a.Failure, match="ngspice is not on PATH"):
        a.simulate(SCRATCH / "no_ngspice", CASES / "good.sp", tt, CASES / "empty.spice")


def test_a_missing_kit_fails(tt, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(SCRATCH / "nokit"))
    with pytest.raises(a.Failure, match="spiceinit"):
        a.simulate(SCRATCH / "no_kit", CASES / "good.sp", tt, CASES / "empty.spice")


# PATCHES
def test_a_patch_that_does_not_say_it_is_a_test_bug_fails():
    with pytest.raises(a.Failure, match="deliberate test bug"):
        a.patched_copy(CASES / "untagged.patch", SCRATCH / "untagged", SCRATCH / "target")


def test_a_patch_that_does_not_apply_fails():
    with pytest.raises(a.Failure, match="patch -p1"):
        a.patched_copy(CASES / "stale.patch", SCRATCH / "stale", SCRATCH / "target")
    assert not (SCRATCH / "stale" / "bohtap").exists()


# MONOTONICITY
def test_monotonic_reads_the_flag():
    assert a.monotonic({"monotonic": 1.0, "dnl_abs_max_lsb": 0.25}, "static")
    assert not a.monotonic({"monotonic": 0.0, "dnl_abs_max_lsb": 2.02}, "static")


@pytest.mark.parametrize("value", [0.5, 1.000001, -0.000001, 2.0, -1.0])
def test_monotonic_other_than_0_or_1_fails(value):
    with pytest.raises(a.Failure, match="neither 0 nor 1"):
        a.monotonic({"monotonic": value}, "static")


def test_monotonic_missing_fails():
    with pytest.raises(a.Failure, match="no figure monotonic"):
        a.monotonic({"inl_abs_max_lsb": 0.16, "dnl_abs_max_lsb": 0.25}, "static")


def test_garbled_static_figures_fail():
    with pytest.raises(a.Failure, match="not a number"):
        a.monotonic(read("static_word.txt"), "static")
