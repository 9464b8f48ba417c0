import os
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

RULES = ["LU.b"] + [f"M{n}.{kind}" for n in range(1, 6) for kind in "ef"] + ["TM2.bR"]
TABLES = "latchup metal1 metaln topmetal2"
TIMEOUT = 600


class Failure(Exception):
    pass


def deck():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc"
    if not path.is_file():
        raise Failure(f"no kit deck at {path}")
    return path


def run(gds, folder):
    if not Path(gds).is_file():
        raise Failure(f"no file {gds}")
    report = Path(folder) / "kit.lyrdb"
    # Switches as in signoff's own runs of the deck, with the other tables left out.
    switches = {
        "input": Path(gds).resolve(),
        "report": report,
        "log": "/dev/null",
        "run_mode": "flat",
        "threads": 1,
        "no_recommended": "false",
        "no_feol": "true",
        "no_beol": "true",
        "no_offgrid": "true",
        "no_angle": "true",
        "no_pin": "true",
        "no_forbidden": "true",
        "tables": TABLES,
    }
    command = ["klayout", "-b", "-r", str(deck())]
    for key, value in switches.items():
        command += ["-rd", f"{key}={value}"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise Failure(f"{gds}: the kit's deck ran past {TIMEOUT} s")
    if done.returncode != 0:
        lines = [line for line in (done.stdout + done.stderr).splitlines() if line.startswith("ERROR")]
        raise Failure(f"{gds}: the kit's deck exited with {done.returncode}: {' '.join(lines) or 'no error line'}")
    if not report.is_file():
        raise Failure(f"{gds}: the kit's deck wrote no report")
    return read(report, gds)


def read(report, gds):
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        raise Failure(f"{gds}: cannot read the kit's report: {error}")
    categories = {node.findtext("name") for node in root.iter("category")}
    missing = [rule for rule in RULES if rule not in categories]
    if missing:
        raise Failure(f"{gds}: the kit's deck did not run {' '.join(missing)}")
    items = root.find("items")
    if items is None:
        raise Failure(f"{gds}: the kit's report has no items section")
    counts = Counter(item.findtext("category", "").strip("'") for item in items)
    return {rule: counts[rule] for rule in RULES if counts[rule]}


def main(paths):
    if not paths:
        raise Failure("no layout given; usage: python3 rules/kit_deck.py FILE...")
    for gds in paths:
        with tempfile.TemporaryDirectory() as folder:
            flagged = run(gds, folder)
        markers = " ".join(f"{rule}:{count}" for rule, count in flagged.items()) or "none"
        print(f"{Path(gds).stem:<24}{markers}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Failure as error:
        print(f"kit_deck: error: {error}")
        sys.exit(2)
