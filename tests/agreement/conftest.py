import os
import shutil
import threading
from concurrent.futures import ThreadPoolExecutor

import pytest

import agreement as a
from agreement import DESIGNS, FAULTS, PATCHES, SEEDS, SETTLE_CORNERS, TREE


def workers():
    text = os.environ.get("AGREEMENT_WORKERS")
    if text is None:
        return min(8, os.cpu_count() or 1)
    count = int(text)
    if not 1 <= count <= 8:
        raise a.Failure(f"AGREEMENT_WORKERS={text}, not 1 to 8")
    return count


class Suite:
    """Every ngspice run and patched build of the session, started at once and read as futures."""

    def __init__(self):
        # CORNERS AND NETLIST
        self.corners = a.corners()
        for name in ("tt", *SETTLE_CORNERS):
            if name not in self.corners:
                raise a.Failure(f"no corner {name} in {a.LIMITS}")
        self.design = a.netlist(DESIGNS["dac8"], a.BUILD / "netlists" / "dac8")

        self.pool = ThreadPoolExecutor(workers(), thread_name_prefix="ngspice")
        self.builder = ThreadPoolExecutor(1, thread_name_prefix="cargo")
        self.runs = {}
        self.builds = {}
        self.faults = {}
        self.predictions = {}
        self.measured = {}
        self.lock = threading.Lock()
        self.comparisons = []

        # FAULT BUILDS
        # tree_swap is built first, because a static run waits for its binary.
        self.faults["tree_swap"] = self.builder.submit(self.build, FAULTS / "tree_swap.patch", "faults")

        # RUNS
        # The longest runs go first, so that the short ones fill the other workers around them. The run of
        # tree_swap follows the two settle runs, so that with two workers its build is done when it starts.
        self.runs["static_tree"] = self.pool.submit(self.static, "tree", TREE)
        for corner in SETTLE_CORNERS:
            self.runs[f"settle_{corner}"] = self.pool.submit(self.settle, corner)
        self.runs["static_tree_swap"] = self.pool.submit(self.static, "tree_swap", TREE, self.faults["tree_swap"])
        for name in DESIGNS:
            self.runs[f"carry_{name}"] = self.pool.submit(self.carry, name)
        self.runs["rout"] = self.pool.submit(self.points, "rout")
        self.runs["noise"] = self.pool.submit(self.points, "noise_points")
        self.samples = [self.pool.submit(self.sample, seed) for seed in SEEDS]

        # PATCHED COPIES
        for patch in sorted(PATCHES.glob("*.patch")):
            self.builds[patch.stem] = self.builder.submit(self.build, patch)

    def close(self):
        self.pool.shutdown(wait=True, cancel_futures=True)
        self.builder.shutdown(wait=True, cancel_futures=True)

    # NGSPICE
    def folder(self, name):
        return a.BUILD / "runs" / name

    def settle(self, corner):
        folder = self.folder(f"settle_{corner}")
        a.simulate(folder, a.ROOT / "tb" / "settle.sp", self.corners[corner], self.design)
        return self.measure(["settle", folder], f"settle at {corner}")

    def static(self, name, design, build=None):
        # A fault's netlist is written by its patched copy, because the patch changes what bohtap netlist writes.
        binary = None if build is None else build.result()
        cells = a.netlist(design, a.BUILD / "netlists" / name, binary)
        folder = self.folder(f"static_{name}")
        a.simulate(folder, a.ROOT / "tb" / "static.sp", self.corners["tt"], cells)
        return self.measure(["static", folder / "static.dat"], f"static on {name}")

    def carry(self, design):
        folder = self.folder(f"carry_{design}")
        cells = self.design if design == "dac8" else a.netlist(DESIGNS[design], a.BUILD / "netlists" / design)
        a.simulate(folder, a.ROOT / "tb" / "carry.sp", self.corners["tt"], cells)
        return self.measure(["carry", folder / "carry.dat", "--each"], f"carry on {design}")

    def points(self, deck):
        folder = self.folder(deck)
        output = a.simulate(folder, a.ROOT / "tb" / f"{deck}.sp", self.corners["tt"], self.design)
        return a.parse_figures(output, folder / "ngspice.log", strict=False)

    def sample(self, seed):
        folder = self.folder(f"midscale_{seed}")
        a.simulate(folder, a.ROOT / "tb" / "midscale.sp", self.corners["tt"], self.design, seed)
        path = folder / "midscale.dat"
        if not path.is_file():
            raise a.Failure(f"seed {seed}: ngspice wrote no {path}")
        return path

    def midscale(self):
        with self.lock:
            if "midscale" not in self.measured:
                paths = [s.result() for s in self.samples]
                self.measured["midscale"] = self.measure(["midscale", *paths], "midscale")
            return self.measured["midscale"]

    def measure(self, args, source):
        return a.parse_figures(a.command([a.bohtap(), "measure", *args]), f"bohtap measure {source}")

    def ngspice(self, name):
        return self.runs[name].result()

    # BOHTAP
    def predict(self, binary, design, corner):
        # A failed prediction is kept as well, so that the tests of that design do not run it again.
        key = (str(binary), design, corner)
        with self.lock:
            if key not in self.predictions:
                try:
                    self.predictions[key] = a.predict(binary, DESIGNS[design], corner)
                except a.Failure as e:
                    self.predictions[key] = e
            found = self.predictions[key]
        if isinstance(found, a.Failure):
            raise found
        return found

    def build(self, patch, group="patched"):
        return a.patched_copy(patch, a.BUILD / group / patch.stem, a.BUILD / "target")

    def patched(self, name):
        if name not in self.builds:
            raise a.Failure(f"no patch {name}.patch in {PATCHES}")
        return self.builds[name].result()

    def record(self, comparison, run="design"):
        self.comparisons.append((run, comparison))
        return comparison


@pytest.fixture(scope="session")
def suite():
    if a.BUILD.joinpath("runs").exists():
        shutil.rmtree(a.BUILD / "runs")
    started = Suite()
    yield started
    started.close()
    lines = [f"{run}: {c.line()}" for run, c in started.comparisons]
    (a.BUILD / "comparisons.txt").write_text("\n".join(lines) + "\n")
