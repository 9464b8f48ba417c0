import os
import shutil

import pytest

import agreement as a

CASES = a.ROOT / "tests" / "cases" / "decks"
SCRATCH = a.BUILD / "iref_start"
STAND_IN = CASES / "dac8.spice"
FIGURES = ["out_start_v", "ramp_peak_ua", "ramp_final_ua", "ramp_excess_pc", "step_peak_ua", "step_final_ua", "step_excess_pc"]
LOAD_PF = 1.0  # cap_cmim 25.8 x 25.8 um, drawn for 1 pF


@pytest.fixture(scope="module")
def tt():
    return a.corners()["tt"]


def copy_tree(dest, patch=None):
    """tb/iref_start.sh, its deck and tb/header.sh under dest, with the patch applied to the deck."""
    if dest.exists():
        shutil.rmtree(dest)
    (dest / "tb").mkdir(parents=True)
    for name in ("iref_start.sh", "iref_start.sp", "header.sh"):
        shutil.copy(a.ROOT / "tb" / name, dest / "tb" / name)
    if patch is not None:
        a.apply_patch(patch, dest)
    return dest


def run_script(tree, corner, netlist=STAND_IN):
    env = os.environ | {
        "BOHTAP": str(a.bohtap()),
        "START_LIMITS": str(a.LIMITS),
        "START_NETLIST": str(netlist),
        "START_OUT": str(tree / "out"),
        "PDK_ROOT": str(a.pdk_root()),
    }
    return a.command(["sh", tree / "tb" / "iref_start.sh", corner], cwd=tree, env=env)


def table(path):
    rows = {}
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            continue
        words = line.split()
        assert len(words) == 1 + len(FIGURES), line
        rows[words[0]] = dict(zip(FIGURES, map(float, words[1:])))
    return rows


# EXPECTED FIGURES OF THE STAND-IN
# The stand-in holds OUT at the midpoint of two equal rppd from 1.2 V through a third, so the load
# settles at 0.6 V and VREFH gives half of its charge, 0.5 x 1 pF x 0.6 V = 0.30 pC from 0 V, and
# takes back as much from 1.2 V. Its bits drive nothing, so the code step draws no charge.
@pytest.fixture(scope="module")
def stand_in(tt):
    tree = copy_tree(SCRATCH / "stand_in")
    run_script(tree, "tt")
    return table(tree / "out" / "tt.txt")


def test_the_three_starts_in_order(stand_in):
    assert list(stand_in) == ["balance", "zero", "top"]
    assert abs(stand_in["balance"]["out_start_v"] - 0.6) < 0.01
    assert abs(stand_in["zero"]["out_start_v"]) < 1e-6
    assert abs(stand_in["top"]["out_start_v"] - 1.2) < 1e-6


def test_excess_charge_of_the_stand_in(stand_in):
    assert abs(stand_in["balance"]["ramp_excess_pc"]) < 0.003
    for start, sense in (("zero", 1.0), ("top", -1.0)):
        expected = sense * 0.5 * LOAD_PF * 0.6
        measured = stand_in[start]["ramp_excess_pc"]
        assert 0.95 < measured / expected < 1.05, f"{start}: {measured} pC against {expected} pC"


def test_peak_only_from_a_discharged_load(stand_in):
    final = stand_in["balance"]["ramp_final_ua"]
    assert abs(stand_in["balance"]["ramp_peak_ua"] - final) < 0.01
    assert stand_in["zero"]["ramp_peak_ua"] > final + 30.0
    assert abs(stand_in["top"]["ramp_peak_ua"] - final) < 0.01


def test_the_step_draws_nothing_on_the_stand_in(stand_in):
    for row in stand_in.values():
        assert abs(row["step_excess_pc"]) < 0.003
        assert abs(row["step_final_ua"] - row["ramp_final_ua"]) < 0.01


# BROKEN RUNS
STOPS = [
    ("iref_start_ramp_nan", "error: the VDD ramp did not reach 12 us with finite currents", "ramp_peak_ua"),
    ("iref_start_step_nan", "error: the code step did not reach 4 us with finite currents", "step_peak_ua"),
]


@pytest.mark.parametrize("name, message, missing", STOPS, ids=[name for name, _, _ in STOPS])
def test_a_broken_run_stops(tt, name, message, missing):
    tree = copy_tree(SCRATCH / name / "source", CASES / f"{name}.patch")
    folder = SCRATCH / name / "run"
    with pytest.raises(a.Failure, match="exited 1"):
        a.simulate(folder, tree / "tb" / "iref_start.sp", tt, STAND_IN)
    log = (folder / "ngspice.log").read_text()
    assert message in log.splitlines()
    assert not any(line.startswith(f"{missing} =") for line in log.splitlines())


def test_a_missing_figure_fails_the_script():
    tree = copy_tree(SCRATCH / "no_step_charge", CASES / "iref_start_no_step_charge.patch")
    with pytest.raises(a.Failure, match="cannot read the figures from balance"):
        run_script(tree, "tt")
    assert not (tree / "out" / "tt.txt").exists()


def test_a_missing_netlist_fails_the_script():
    tree = copy_tree(SCRATCH / "no_netlist")
    with pytest.raises(a.Failure, match="no netlist at"):
        run_script(tree, "tt", netlist=tree / "nothing.spice")


def test_an_unknown_corner_fails_the_script():
    tree = copy_tree(SCRATCH / "no_corner")
    with pytest.raises(a.Failure, match="no corner no_such_corner"):
        run_script(tree, "no_such_corner")


# THE PEAK OF UNEQUAL VALUES
@pytest.mark.parametrize("name", ["iref_start_peak_first", "iref_start_peak_last"])
def test_the_peak_is_the_largest_sample(tt, name):
    tree = copy_tree(SCRATCH / name / "source", CASES / f"{name}.patch")
    folder = SCRATCH / name / "run"
    output = a.simulate(folder, tree / "tb" / "iref_start.sp", tt, STAND_IN)
    figures = a.parse_figures(output, folder / "ngspice.log", strict=False)
    assert a.figure(figures, "ramp_peak_ua", folder / "ngspice.log") == 500.0
