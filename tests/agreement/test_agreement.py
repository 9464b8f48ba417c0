import pytest

import agreement as a
from agreement import CARRIES, DESIGNS, NOISE_CODES, ROUT_CODES, SETTLE_CORNERS


def check(suite, comparison):
    suite.record(comparison)
    assert comparison.passed, comparison.line()


def model(suite, design="dac8", corner="tt"):
    return suite.predict(a.bohtap(), design, corner)


# OUTPUT RESISTANCE
@pytest.mark.parametrize("code", ROUT_CODES)
def test_rout(suite, code):
    check(suite, a.rout(model(suite), suite.ngspice("rout"), code))


def test_rout_equation_at_136(suite):
    check(suite, a.rout_equation(model(suite), suite.ngspice("rout")))


# MAJOR CARRIES
@pytest.mark.parametrize("design", DESIGNS)
@pytest.mark.parametrize("k", CARRIES)
def test_carry(suite, design, k):
    check(suite, a.carry(model(suite, design), suite.ngspice(f"carry_{design}"), k, design))


# MISMATCH
def test_inl_sigma(suite):
    check(suite, a.inl_sigma(model(suite), suite.midscale()))


# NOISE
@pytest.mark.parametrize("band", ("100k", "1k"))
@pytest.mark.parametrize("code", NOISE_CODES)
def test_noise(suite, code, band):
    check(suite, a.noise(model(suite), suite.ngspice("noise"), code, band))


# SETTLING
@pytest.mark.parametrize("corner", SETTLE_CORNERS)
def test_settle(suite, corner):
    check(suite, a.settle(model(suite, corner=corner), suite.ngspice(f"settle_{corner}"), corner))
