import re
import shutil

import pytest

import agreement as a

CASES = a.ROOT / "tests" / "cases" / "decks"
SCRATCH = a.BUILD / "decks"
STAND_IN = CASES / "dac8.spice"
FIGURES = {"noise": "vn_1k_nv", "iref": "iref_max_ua"}


@pytest.fixture(scope="module")
def tt():
    return a.corners()["tt"]


def patched_deck(deck, patch, dest):
    """A copy of tb/DECK under dest with the patch applied."""
    if dest.exists():
        shutil.rmtree(dest)
    (dest / "tb").mkdir(parents=True)
    copy = dest / "tb" / deck
    shutil.copy(a.ROOT / "tb" / deck, copy)
    a.apply_patch(patch, dest)
    return copy


def patched_case(name):
    """The deck that the case's name begins with, and its copy patched by the case."""
    deck = name.partition("_")[0]
    return deck, patched_deck(f"{deck}.sp", CASES / f"{name}.patch", SCRATCH / name / "source")


def printed(log, name):
    return [line for line in log.splitlines() if re.match(rf"^\s*{name}\s*=", line)]


# THE DECKS AS THEY ARE
def test_noise_prints_a_figure_on_the_stand_in(tt):
    output = a.simulate(SCRATCH / "noise", a.ROOT / "tb" / "noise.sp", tt, STAND_IN)
    figures = a.parse_figures(output, "noise.sp", strict=False)
    assert a.figure(figures, "vn_1k_nv", "noise.sp") > 0
    assert len(re.findall(r"^code \d+: ", output, re.MULTILINE)) == 5


def test_iref_prints_a_figure_on_the_stand_in(tt):
    output = a.simulate(SCRATCH / "iref", a.ROOT / "tb" / "iref.sp", tt, STAND_IN)
    figures = a.parse_figures(output, "iref.sp", strict=False)
    assert a.figure(figures, "iref_max_ua", "iref.sp") > 0
    kinds = [line.split()[0] for line in (SCRATCH / "iref" / "ramp.txt").read_text().splitlines()[1:]]
    assert kinds == ["code"] * 32 + ["vdd"] * 3 + ["vref"]


# BROKEN RUNS
SWEEP_STOPS = "error: the code sweep did not give 224 finite currents"
STOPS = [
    ("noise_one_nan", "error: the noise analysis at code 120 gave no finite density"),
    ("noise_one_inf", "error: the noise analysis at code 135 gave no finite density"),
    ("noise_all_nan", "error: the noise analysis at code 128 gave no finite density"),
    ("noise_failed_analysis", "error: the noise analysis at code 120 gave no finite density"),
    ("noise_no_operating_point", "error: the operating point gave no VDD"),
    ("iref_no_operating_point", "error: the operating point gave no VDD or VREF"),
    ("iref_code_nan", SWEEP_STOPS),
    ("iref_all_nan", SWEEP_STOPS),
    ("iref_short_sweep", SWEEP_STOPS),
    ("iref_vdd_ramp_nan", "error: the VDD ramp at position 16 did not reach 12 us with finite currents"),
    ("iref_short_ramp", "error: the VDD ramp at position 31 did not reach 12 us with finite currents"),
    ("iref_vref_ramp_nan", "error: the VREF ramp did not reach 12 us with finite currents"),
]


@pytest.mark.parametrize("name, message", STOPS, ids=[name for name, _ in STOPS])
def test_a_broken_run_stops(tt, name, message):
    deck, copy = patched_case(name)
    folder = SCRATCH / name / "run"
    with pytest.raises(a.Failure, match="exited 1"):
        a.simulate(folder, copy, tt, STAND_IN)
    log = (folder / "ngspice.log").read_text()
    assert message in log.splitlines()
    assert printed(log, FIGURES[deck]) == []


# THE WORST OF UNEQUAL VALUES
PICKS = [
    ("noise_first_largest", 31.4),
    ("noise_last_largest", 31.4),
    ("noise_negative", -1.25),
    ("iref_first_largest", 40.125),
    ("iref_last_largest", 41.375),
    ("iref_vdd_ramp_largest", 45.0),
    ("iref_negative", -20.0),
]


@pytest.mark.parametrize("name, largest", PICKS, ids=[name for name, _ in PICKS])
def test_the_worst_is_the_largest(tt, name, largest):
    deck, copy = patched_case(name)
    folder = SCRATCH / name / "run"
    output = a.simulate(folder, copy, tt, STAND_IN)
    figures = a.parse_figures(output, folder / "ngspice.log", strict=False)
    assert a.figure(figures, FIGURES[deck], folder / "ngspice.log") == largest


# PATCHES
def test_a_patch_that_does_not_say_it_is_a_test_bug_fails():
    with pytest.raises(a.Failure, match="deliberate test bug"):
        patched_deck("noise.sp", CASES / "untagged.patch", SCRATCH / "untagged")


def test_a_patch_that_does_not_apply_fails():
    with pytest.raises(a.Failure, match="patch -p1"):
        patched_deck("noise.sp", CASES / "stale.patch", SCRATCH / "stale")


def test_a_missing_patch_fails():
    with pytest.raises(a.Failure, match="no patch"):
        patched_deck("noise.sp", CASES / "nothing.patch", SCRATCH / "nothing")
