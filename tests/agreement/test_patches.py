import pytest

import agreement as a
from agreement import CARRIES, NOISE_CODES, PATCHES, SETTLE_CORNERS

COPIES = ("rle_zero", "rle_double", "quarter")


# FIGURES A PATCH CAN BREAK
def carry_copies(suite, binary):
    return [
        a.carry(suite.predict(binary, design, "tt"), suite.ngspice(f"carry_{design}"), k, design)
        for design in COPIES
        for k in CARRIES
    ]


def rout_128(suite, binary):
    return [a.rout(suite.predict(binary, "dac8", "tt"), suite.ngspice("rout"), 128)]


def inl_sigma(suite, binary):
    return [a.inl_sigma(suite.predict(binary, "dac8", "tt"), suite.midscale())]


def noise_100k(suite, binary):
    return [a.noise(suite.predict(binary, "dac8", "tt"), suite.ngspice("noise"), c, "100k") for c in NOISE_CODES]


def noise_1k(suite, binary):
    return [a.noise(suite.predict(binary, "dac8", "tt"), suite.ngspice("noise"), c, "1k") for c in NOISE_CODES]


def settle(suite, binary):
    return [
        a.settle(suite.predict(binary, "dac8", corner), suite.ngspice(f"settle_{corner}"), corner)
        for corner in SETTLE_CORNERS
    ]


# Each patch: the figures of which at least one must fail, and the figures that must still agree.
CASES = {
    "ron_once": (carry_copies, ()),
    "eq18_at_128": (rout_128, ()),
    "inl_sigma_no_sqrt16": (inl_sigma, ()),
    "thermal_doubled": (noise_100k, ()),
    "flicker_doubled": (noise_1k, (noise_100k,)),
    "settle_tau_doubled": (settle, ()),
}


def test_every_patch_has_a_case():
    found = {p.stem for p in PATCHES.glob("*.patch")}
    assert found == set(CASES), f"patches {sorted(found)} against cases {sorted(CASES)}"


@pytest.mark.parametrize("name", CASES)
def test_patch_breaks_agreement(suite, name):
    breaks, keeps = CASES[name]
    binary = suite.patched(name)
    patched = [suite.record(c, name) for c in breaks(suite, binary)]
    plain = breaks(suite, a.bohtap())
    caught = [p for p, q in zip(patched, plain) if q.passed and not p.passed]
    assert caught, f"{name} breaks no figure that agrees without it:\n" + "\n".join(p.line() for p in patched)
    for kept in keeps:
        for c in kept(suite, binary):
            suite.record(c, name)
            assert c.passed, f"{name} should leave this figure in agreement: {c.line()}"
