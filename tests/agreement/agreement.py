import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "agreement"
LIMITS = ROOT / "signoff" / "dac8.limits.toml"
SWEEP = ROOT / "build" / "ron"
KIT = "ihp-sg13g2"
PATCHES = ROOT / "tests" / "agreement" / "patches"
FAULTS = ROOT / "tests" / "faults"
TREE = ROOT / "tests" / "cases" / "design" / "tree.toml"

DESIGNS = {
    "dac8": ROOT / "design" / "dac8.toml",
    "rle_zero": ROOT / "tests" / "cases" / "design" / "rle_zero.toml",
    "rle_double": ROOT / "tests" / "cases" / "design" / "rle_double.toml",
    "quarter": ROOT / "tests" / "cases" / "design" / "quarter.toml",
}
ROUT_CODES = (0, 64, 128, 136, 200, 255)
NOISE_CODES = (128, 136)
CARRIES = range(1, 16)
SEEDS = range(1, 61)
SETTLE_CORNERS = ("tt", "ss_hot")

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
# ngspice exits 0 after an error inside .control, so its log is searched as well.
NGSPICE_FAULT = re.compile(r"^\s*(error|fatal)\b|\baborted\b|doAnalyses:", re.IGNORECASE)


class Failure(Exception):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def bohtap():
    path = Path(os.environ.get("BOHTAP", ROOT / "target" / "release" / "bohtap"))
    if not path.is_file():
        raise Failure(f"no bohtap binary at {path}")
    return path


def command(args, cwd=ROOT, env=None, log=None):
    try:
        done = subprocess.run(
            [str(a) for a in args],
            cwd=cwd,
            env=env,
            capture_output=True,
            text=True,
        )
    except FileNotFoundError as e:
        raise Failure(f"{args[0]} not found: {e}") from e
    if log is not None:
        log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        where = f", see {log}" if log is not None else ""
        raise Failure(
            f"{' '.join(map(str, args))} exited {done.returncode}{where}\n{done.stderr.strip()[-2000:]}"
        )
    return done.stdout


# FIGURES
def parse_figures(text, source, strict=True):
    """Reads `name = number` lines. With strict, every other non-blank line fails."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match:
            if strict and line.strip():
                raise Failure(f"{source}:{number}: not a `name = number` line: {line!r}")
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise Failure(f"{source}:{number}: {name} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise Failure(f"{source}:{number}: {name} is not finite: {word!r}")
        if name in figures:
            raise Failure(f"{source}:{number}: {name} is printed twice")
        figures[name] = value
    return figures


def figure(figures, name, source):
    if name not in figures:
        raise Failure(f"{source}: no figure {name}")
    return figures[name]


# COMPARISONS
@dataclass(frozen=True)
class Comparison:
    figure: str
    model: float
    ngspice: float
    measure: float  # the ratio, difference or relative error that the bound holds
    bound: str
    passed: bool

    def line(self):
        verdict = "agrees" if self.passed else "DISAGREES"
        return (
            f"{self.figure}: model {self.model:.6g}, ngspice {self.ngspice:.6g}, "
            f"{self.measure:+.4g} against {self.bound}, {verdict}"
        )


def finite(name, *values):
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise Failure(f"{name}: {value!r} is not a finite number")


def relative(name, model, ngspice, tolerance):
    finite(name, model, ngspice, tolerance)
    if ngspice == 0:
        raise Failure(f"{name}: an ngspice figure of 0 leaves no relative error")
    error = (model - ngspice) / abs(ngspice)
    return Comparison(name, model, ngspice, error, f"±{tolerance:.0%} of ngspice", abs(error) <= tolerance)


def absolute(name, model, ngspice, tolerance, unit=""):
    finite(name, model, ngspice, tolerance)
    difference = model - ngspice
    return Comparison(name, model, ngspice, difference, f"±{tolerance:g}{unit}", abs(difference) <= tolerance)


def ratio(name, model, ngspice, low, high):
    finite(name, model, ngspice, low, high)
    if ngspice <= 0 or model <= 0:
        raise Failure(f"{name}: a ratio needs positive figures, model {model}, ngspice {ngspice}")
    value = model / ngspice
    return Comparison(name, model, ngspice, value, f"model/ngspice {low:g} to {high:g}", low <= value <= high)


def largest_magnitude(values, name):
    """The largest |value|. Fails on an empty list or a value that is not finite."""
    values = list(values)
    if not values:
        raise Failure(f"{name}: nothing to take the largest of")
    finite(name, *values)
    return float(np.max(np.abs(values)))


# CORNERS AND DECKS
@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: str
    temp: str
    res: str
    cap: str
    vref: str


def corners():
    text = command([bohtap(), "corners", LIMITS])
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 7:
            raise Failure(f"bohtap corners: cannot read {line!r}")
        found[words[0]] = Corner(*words)
    if not found:
        raise Failure("bohtap corners listed no corner")
    return found


def header(corner, seed=None):
    args = ["sh", ROOT / "tb" / "header.sh", corner.process, corner.res, corner.cap, corner.temp, corner.vdd, corner.vref]
    if seed is not None:
        args.append(str(seed))
    return command(args, env=os.environ | {"PDK_ROOT": str(pdk_root())})


def assemble(deck, head, netlist):
    """The deck with its title line first, then the corner's header and the netlist."""
    lines = Path(deck).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise Failure(f"{deck} does not begin with a title line")
    return "\n".join([lines[0], head.rstrip("\n"), f'.include "{netlist}"', *lines[1:]]) + "\n"


def netlist(design, out, binary=None):
    if out.exists():
        shutil.rmtree(out)
    command([binary or bohtap(), "netlist", "--design", design, "--out", out])
    path = out / "dac8.spice"
    if not path.is_file():
        raise Failure(f"bohtap netlist wrote no {path}")
    return path


def simulate(folder, deck, corner, netlist_path, seed=None):
    """Runs one deck in its own folder with one thread and returns what ngspice printed."""
    kit = pdk_root() / KIT / "libs.tech" / "ngspice"
    init = kit / ".spiceinit"
    if not init.is_file():
        raise Failure(f"no {init}")
    if shutil.which("ngspice") is None:
        raise Failure("ngspice is not on PATH")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    (folder / "run.sp").write_text(assemble(deck, header(corner, seed), netlist_path))
    env = os.environ | {"PDK": KIT, "PDK_ROOT": str(pdk_root()), "OMP_NUM_THREADS": "1"}
    log = folder / "ngspice.log"
    output = command(["ngspice", "-b", "run.sp"], cwd=folder, env=env, log=log)
    for number, line in enumerate(log.read_text().splitlines(), 1):
        if NGSPICE_FAULT.search(line):
            raise Failure(f"{log}:{number}: {line.strip()}")
    return output


# BOHTAP
def predict(binary, design, corner):
    args = [binary, "predict", "--design", design, "--sweep", SWEEP, "--limits", LIMITS, "--corner", corner]
    return parse_figures(command(args), f"{binary} predict on {Path(design).name} at {corner}")


def apply_patch(patch, dest):
    """Applies a deliberate test bug to the copy in dest, exactly as written."""
    if not Path(patch).is_file():
        raise Failure(f"no patch {patch}")
    if "deliberate test bug" not in Path(patch).read_text().partition("\n")[0].lower():
        raise Failure(f"{patch}: the first line does not say it is a deliberate test bug")
    if shutil.which("patch") is None:
        raise Failure("patch is not on PATH")
    command(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch", "-i", patch], cwd=dest)


def patched_copy(patch, dest, target):
    """Copies the crate to dest, applies the patch, builds it and returns the copy's bohtap."""
    if dest.exists():
        shutil.rmtree(dest)
    dest.mkdir(parents=True)
    # Every copy links to the same target/release/bohtap. The files get fresh times, so that cargo
    # always rebuilds the copy in hand and never leaves the binary of another copy there.
    shutil.copytree(ROOT / "src", dest / "src", copy_function=shutil.copy)
    for name in ("Cargo.toml", "Cargo.lock"):
        shutil.copy(ROOT / name, dest / name)
    apply_patch(patch, dest)
    env = os.environ | {"CARGO_TARGET_DIR": str(target)}
    command(["cargo", "build", "--release", "--locked"], cwd=dest, env=env, log=dest / "cargo.log")
    binary = dest / "bohtap"
    shutil.copy2(Path(target) / "release" / "bohtap", binary)
    return binary


# THE COMPARISONS
# Each takes the figures that bohtap predict printed and those of the ngspice run.
ROUT_TOLERANCE = 0.10
CARRY_DESIGN_LSB = 0.05
CARRY_COPY_SHARE = 0.15
INL_RATIO = (0.7, 1.4)
NOISE_TOLERANCE = 0.10
SETTLE_TOLERANCE = 0.20
MIDSCALE_SAMPLES = 60


def rout(model, ngspice, code):
    name = f"rout_ohm_{code}"
    return relative(name, figure(model, name, "predict"), figure(ngspice, name, "tb/rout.sp"), ROUT_TOLERANCE)


def rout_equation(model, ngspice):
    return relative(
        "rout_eq_ohm_136",
        figure(model, "rout_eq_ohm_136", "predict"),
        figure(ngspice, "rout_ohm_136", "tb/rout.sp"),
        ROUT_TOLERANCE,
    )


def carry(model, measured, k, design):
    name = f"carry_dnl_lsb_{k}"
    value = figure(model, name, "predict")
    found = figure(measured, f"dnl_lsb_node_{k}", "measure carry")
    if design == "dac8":
        return absolute(f"{name} on {design}", value, found, CARRY_DESIGN_LSB, " LSB")
    largest = largest_magnitude(
        (figure(measured, f"dnl_lsb_node_{j}", "measure carry") for j in CARRIES), "carry DNL"
    )
    return absolute(f"{name} on {design}", value, found, CARRY_COPY_SHARE * largest, " LSB")


def inl_sigma(model, measured):
    samples = figure(measured, "samples", "measure midscale")
    if samples != MIDSCALE_SAMPLES:
        raise Failure(f"measure midscale read {samples:g} samples, not {MIDSCALE_SAMPLES}")
    return ratio(
        "inl_sigma_lsb",
        figure(model, "inl_sigma_lsb", "predict"),
        figure(measured, "inl_128_lsb_sigma", "measure midscale"),
        *INL_RATIO,
    )


def noise(model, ngspice, code, band):
    name = f"noise_nv_{code}_{band}"
    return relative(name, figure(model, name, "predict"), figure(ngspice, name, "tb/noise_points.sp"), NOISE_TOLERANCE)


def settle(model, measured, corner):
    return relative(
        f"settle_ns_0_136 at {corner}",
        figure(model, "settle_ns_0_136", "predict"),
        figure(measured, "t_0_136_ns", "measure settle"),
        SETTLE_TOLERANCE,
    )


def monotonic(measured, source):
    """The flag of `bohtap measure static`, which must read exactly 0 or 1."""
    value = figure(measured, "monotonic", source)
    if value not in (0.0, 1.0):
        raise Failure(f"{source}: monotonic = {value:g}, neither 0 nor 1")
    return value == 1.0
