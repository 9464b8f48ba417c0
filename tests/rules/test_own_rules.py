import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "rules" / "own_rules.py"
CHECK_ALL = ROOT / "rules" / "check_all.sh"
CASES = ROOT / "tests" / "cases" / "rules"

RULES = ["LU.b"] + [f"M{n}.{kind}" for n in range(1, 6) for kind in "ef"] + ["TM2.bR"]
RULE_LINE = re.compile(r"^(\S+) +(pass|FAIL) +(.+)$")
FIGURE = re.compile(r"^(-?\d+\.\d{3}) um at \((-?\d+\.\d{3}), (-?\d+\.\d{3})\); limit \d+\.\d{3} um (max|min)$")
NO_PAIR = re.compile(r"^no pair closer than \d+\.\d{3} um$")


def figure(verdict, value, x, y):
    return verdict, (value, (x, y))


def words(verdict, text):
    return verdict, text


# Exit status and the rules that must show a figure or text; every rule not named must pass.
EXPECTED = {
    "lub_inside": (0, {"LU.b": figure("pass", 19.9, 20.9, 0.5)}),
    "lub_at_limit": (0, {"LU.b": figure("pass", 20.0, 21.0, 0.5)}),
    "lub_past": (1, {"LU.b": figure("FAIL", 20.1, 21.1, 0.5)}),
    "lub_whole_past": (1, {"LU.b": figure("FAIL", 20.6, 21.6, 0.5)}),
    "lub_oblique": (1, {"LU.b": figure("FAIL", 21.024, 20.34, 9.245)}),
    "lub_nwell": (0, {"LU.b": figure("pass", 10.0, 11.0, 0.5)}),
    "lub_no_tie": (1, {"LU.b": words("FAIL", "no substrate tie for the N+ Activ at (0.500, 0.500)")}),
    "lub_no_nplus": (0, {"LU.b": words("pass", "no N+ Activ in PWell")}),
    "lub_worse_first": (0, {"LU.b": figure("pass", 16.5, -16.5, 0.5)}),
    "lub_worse_last": (0, {"LU.b": figure("pass", 15.5, 16.5, 0.5)}),
    "lub_ring_inside": (0, {"LU.b": figure("pass", 19.9, 0.0, 0.0)}),
    "lub_ring_past": (1, {"LU.b": figure("FAIL", 20.1, 0.0, 0.0)}),
    "m1e_inside": (0, {"M1.e": figure("pass", 0.23, 0.425, 1.55)}),
    "m1e_at_limit": (0, {"M1.e": figure("pass", 0.22, 0.42, 1.55)}),
    "m1e_past": (1, {"M1.e": figure("FAIL", 0.21, 0.415, 1.55)}),
    "m1e_short_run": (0, {"M1.e": words("pass", NO_PAIR)}),
    "m1e_narrow": (0, {"M1.e": words("pass", NO_PAIR)}),
    "m1e_worse_first": (1, {"M1.e": figure("FAIL", 0.21, -0.105, 1.55)}),
    "m1e_worse_last": (1, {"M1.e": figure("FAIL", 0.21, 0.415, 1.55)}),
    "m1e_both_wide_inside": (0, {"M1.e": figure("pass", 0.23, 0.425, 1.55)}),
    "m1e_both_wide_past": (1, {"M1.e": figure("FAIL", 0.21, 0.415, 1.55)}),
    "m1f_inside": (0, {"M1.e": figure("pass", 0.61, 10.405, 6.05), "M1.f": figure("pass", 0.61, 10.405, 6.05)}),
    "m1f_past": (1, {"M1.e": figure("pass", 0.59, 10.395, 6.05), "M1.f": figure("FAIL", 0.59, 10.395, 6.05)}),
    "m1f_short_run": (0, {"M1.e": figure("pass", 0.59, 10.395, 5.95), "M1.f": words("pass", NO_PAIR)}),
    "m2f_both_wide_past": (1, {"M2.e": figure("pass", 0.59, 10.395, 6.05), "M2.f": figure("FAIL", 0.59, 10.395, 6.05)}),
    "tm2_inside": (0, {"TM2.bR": figure("pass", 5.1, 7.65, 26.5)}),
    "tm2_past": (1, {"TM2.bR": figure("FAIL", 4.9, 7.55, 26.5)}),
    "tm2_short_run": (0, {"TM2.bR": words("pass", NO_PAIR)}),
    "tm2_both_wide_past": (1, {"TM2.bR": figure("FAIL", 4.9, 7.55, 26.5)}),
    "tm2_ind": (0, {"TM2.bR": words("pass", NO_PAIR)}),
}
for n in range(2, 6):
    EXPECTED[f"m{n}e_inside"] = (0, {f"M{n}.e": figure("pass", 0.25, 0.525, 1.55)})
    EXPECTED[f"m{n}e_past"] = (1, {f"M{n}.e": figure("FAIL", 0.23, 0.515, 1.55)})
    EXPECTED[f"m{n}f_inside"] = (
        0,
        {f"M{n}.e": figure("pass", 0.61, 10.405, 6.05), f"M{n}.f": figure("pass", 0.61, 10.405, 6.05)},
    )
    EXPECTED[f"m{n}f_past"] = (
        1,
        {f"M{n}.e": figure("pass", 0.59, 10.395, 6.05), f"M{n}.f": figure("FAIL", 0.59, 10.395, 6.05)},
    )

BROKEN = {
    "garbled": "cannot read .* as GDS",
    "truncated": "cannot read .* as GDS",
    "two_tops": "has 2 top cells, not one",
    "no_cell": "has 0 top cells, not one",
}


def workers():
    text = os.environ.get("RULES_WORKERS")
    if text is None:
        return min(8, os.cpu_count() or 1)
    count = int(text)
    if not 1 <= count <= 8:
        raise ValueError(f"RULES_WORKERS={text}, not 1 to 8")
    return count


def own_rules(gds):
    return subprocess.run(
        ["klayout", "-b", "-r", str(SCRIPT), "-rd", f"gds={gds}"],
        capture_output=True,
        text=True,
        timeout=300,
    )


def parse(stdout):
    """Every line is a header, a rule line or the closing line; each rule is printed once."""
    lines = stdout.splitlines()
    assert lines and lines[0].startswith("own_rules: "), stdout
    assert lines[-1].startswith("own_rules: "), stdout
    results = {}
    for line in lines[1:-1]:
        match = RULE_LINE.match(line)
        assert match, f"unparsed line: {line!r}"
        rule, verdict, text = match.groups()
        assert rule in RULES and rule not in results, f"unexpected or repeated rule: {line!r}"
        results[rule] = (verdict, text)
    assert list(results) == RULES
    return results


@pytest.fixture(scope="session")
def runs():
    names = sorted(EXPECTED) + sorted(BROKEN)
    with ThreadPoolExecutor(workers()) as pool:
        done = pool.map(lambda name: own_rules(CASES / f"{name}.gds"), names)
        return dict(zip(names, done))


# CASES
def test_every_case_is_expected():
    written = {path.stem for path in CASES.glob("*.gds")}
    assert written == set(EXPECTED) | set(BROKEN)


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_case(runs, name):
    done = runs[name]
    status, named = EXPECTED[name]
    assert done.returncode == status, done.stdout + done.stderr
    results = parse(done.stdout)

    for rule in RULES:
        verdict, text = results[rule]
        if rule not in named:
            assert verdict == "pass", f"{rule}: {text}"
            continue
        want, detail = named[rule]
        assert verdict == want, f"{rule}: {text}"
        if isinstance(detail, tuple):
            value, (x, y) = detail
            match = FIGURE.match(text)
            assert match, f"{rule}: {text}"
            assert float(match.group(1)) == pytest.approx(value, abs=0.002)
            assert float(match.group(2)) == pytest.approx(x, abs=0.01)
            assert float(match.group(3)) == pytest.approx(y, abs=0.01)
        elif isinstance(detail, re.Pattern):
            assert detail.match(text), f"{rule}: {text}"
        else:
            assert text == detail

    closing = done.stdout.splitlines()[-1]
    assert ("FAIL" in closing) == (status == 1)


# FILES THAT CANNOT BE READ
@pytest.mark.parametrize("name", sorted(BROKEN))
def test_unreadable_file_fails(runs, name):
    done = runs[name]
    assert done.returncode == 2, done.stdout + done.stderr
    assert re.search(f"own_rules: error: .*{BROKEN[name]}", done.stdout), done.stdout
    assert not RULE_LINE.match(done.stdout.splitlines()[-1])


def test_missing_file_fails(tmp_path):
    done = own_rules(tmp_path / "absent.gds")
    assert done.returncode == 2
    assert "own_rules: error: no file" in done.stdout


def test_no_file_given_fails():
    done = subprocess.run(["klayout", "-b", "-r", str(SCRIPT)], capture_output=True, text=True, timeout=300)
    assert done.returncode == 2
    assert "no layout given" in done.stdout


# EVERY CELL OF A FOLDER
def check_all(folder):
    return subprocess.run([str(CHECK_ALL), str(folder)], capture_output=True, text=True, timeout=600)


def test_check_all_passes_clean_cells(tmp_path):
    for name in ("lub_inside", "m1e_inside"):
        (tmp_path / f"{name}.gds").write_bytes((CASES / f"{name}.gds").read_bytes())
    done = check_all(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "check_all: all 2 cells pass" in done.stdout


def test_check_all_fails_on_one_cell(tmp_path):
    for name in ("lub_inside", "m1e_past", "m2e_inside"):
        (tmp_path / f"{name}.gds").write_bytes((CASES / f"{name}.gds").read_bytes())
    done = check_all(tmp_path)
    assert done.returncode == 1
    assert "check_all: 1 of 3 cells failed: m1e_past" in done.stdout


def test_check_all_fails_on_an_unreadable_cell(tmp_path):
    (tmp_path / "garbled.gds").write_bytes((CASES / "garbled.gds").read_bytes())
    done = check_all(tmp_path)
    assert done.returncode == 1
    assert "failed: garbled" in done.stdout


def test_check_all_fails_on_an_empty_folder(tmp_path):
    done = check_all(tmp_path)
    assert done.returncode == 1
    assert "no GDS" in done.stderr
