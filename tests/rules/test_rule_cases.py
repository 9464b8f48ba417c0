import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "rules"
GENERATOR = CASES / "make_cases.py"

sys.path.insert(0, str(ROOT / "rules"))
import kit_deck  # noqa: E402


# GENERATED CASES
def test_cases_are_what_the_generator_writes(tmp_path):
    done = subprocess.run(
        ["klayout", "-b", "-r", str(GENERATOR), "-rd", f"out={tmp_path}"],
        capture_output=True,
        text=True,
        timeout=300,
    )
    assert done.returncode == 0, done.stdout + done.stderr
    written = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in CASES.glob("*.gds"))
    assert written == committed
    for name in written:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name


# THE KIT'S DECK
def test_kit_deck_flags_a_past_case(tmp_path):
    assert kit_deck.run(CASES / "m1e_past.gds", tmp_path) == {"M1.e": 1}


def test_kit_deck_passes_an_inside_case(tmp_path):
    assert kit_deck.run(CASES / "m1e_inside.gds", tmp_path) == {}


def test_kit_deck_fails_on_a_missing_file(tmp_path):
    with pytest.raises(kit_deck.Failure, match="no file"):
        kit_deck.run(tmp_path / "absent.gds", tmp_path)


def test_kit_deck_fails_on_a_garbled_layout(tmp_path):
    with pytest.raises(kit_deck.Failure, match="exited with 1"):
        kit_deck.run(CASES / "garbled.gds", tmp_path)


def test_kit_report_without_a_rule_fails():
    with pytest.raises(kit_deck.Failure, match="did not run LU.b"):
        kit_deck.read(CASES / "kit_no_lub.lyrdb", "kit_no_lub")


def test_garbled_kit_report_fails():
    with pytest.raises(kit_deck.Failure, match="cannot read the kit's report"):
        kit_deck.read(CASES / "kit_garbled.lyrdb", "kit_garbled")


def test_kit_deck_without_a_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit_deck.Failure, match="no kit deck"):
        kit_deck.run(CASES / "m1e_past.gds", tmp_path)
