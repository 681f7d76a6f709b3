#-------------------------------------------------------------------------------
# test_linearity.py  Tests of the DNL and INL extractor
#-------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from measure import linearity

CASES = Path(__file__).parent / "cases"
LSB = 1.0 / 1024


def ramp(step=LSB, offset=-0.5):
    return offset + step * np.arange(1024)


# Planted steps

def test_planted_step_comes_back_exactly():
    volts = ramp()
    volts[512:1023] += 0.3 * LSB
    dnl, inl = linearity.ramp_dnl_inl(volts)
    assert dnl[511] == pytest.approx(0.3, abs=1e-9)
    assert dnl[1022] == pytest.approx(-0.3, abs=1e-9)
    assert inl[700] == pytest.approx(0.3, abs=1e-9)
    assert np.delete(np.abs(dnl), [511, 1022]).max() < 1e-9


def test_step_down_keeps_its_sign():
    volts = ramp()
    volts[256:1023] -= 0.3 * LSB
    dnl, _ = linearity.ramp_dnl_inl(volts)
    assert dnl[255] == pytest.approx(-0.3, abs=1e-9)


def test_lsb_comes_from_the_endpoints():
    # A step of 1.5 LSB is a DNL of 0.5, not 0.25 (half scale) or 1.0 (twice)
    levels = {0: 0.0, 127: 127e-3, 128: 128.5e-3, 1023: 1.023}
    assert linearity.lsb(levels) == pytest.approx(1e-3)
    assert linearity.transition_dnl(levels, 128) == pytest.approx(0.5)


def test_gain_error_is_not_dnl():
    levels = dict(enumerate(ramp(step=2 * LSB)))
    assert linearity.transition_dnl(levels, 512) == pytest.approx(0.0, abs=1e-9)


# Sparse circuit-bench levels

def test_sparse_file_gives_each_transition():
    dnl = linearity.msb_dnl(linearity.read_levels(CASES / "levels_sparse.txt"))
    assert dnl[128] == pytest.approx(0.25, abs=1e-6)
    assert dnl[256] == pytest.approx(-0.40, abs=1e-6)
    assert dnl[512] == pytest.approx(0.10, abs=1e-6)
    assert linearity.worst(dnl.values()) == pytest.approx(-0.40, abs=1e-6)


def test_code_error_against_endpoint_line():
    errors = linearity.code_error(linearity.read_levels(CASES / "levels_sparse.txt"))
    assert errors[0] == pytest.approx(0.0, abs=1e-9)
    assert errors[1023] == pytest.approx(0.0, abs=1e-9)
    assert errors[128] == pytest.approx(0.25, abs=1e-6)
    assert errors[256] == pytest.approx(-0.40, abs=1e-6)


# Worst of unequal errors, in both orders

@pytest.mark.parametrize("first, second, expected", [
    (0.2, -0.4, -0.4),
    (-0.4, 0.2, -0.4),
    (0.4, -0.2, 0.4),
    (-0.2, 0.4, 0.4),
])
def test_worst_of_two_transitions(first, second, expected):
    volts = ramp()
    volts[128:1023] += first * LSB
    volts[256:1023] += second * LSB
    volts[1023] = volts[0] + 1023 * LSB
    levels = dict(enumerate(volts))
    dnl = linearity.msb_dnl(levels, (128, 256))
    assert linearity.worst(dnl.values()) == pytest.approx(expected, abs=1e-9)
    dnl_ramp, _ = linearity.ramp_dnl_inl(volts)
    assert linearity.worst(dnl_ramp[[127, 255]]) == pytest.approx(expected, abs=1e-9)


# Bad input must fail

@pytest.mark.parametrize("name, words", [
    ("levels_truncated.txt", "not a 'code volts' line"),
    ("levels_garbled.txt", "not a 'code volts' line"),
    ("levels_no_fullscale.txt", "no level for code 1023"),
    ("levels_nan.txt", "level of code 512 is nan"),
])
def test_bad_file_fails_clearly(name, words):
    with pytest.raises(linearity.LevelError, match=words):
        linearity.read_levels(CASES / name)


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        linearity.read_levels(CASES / "no_such_levels.txt")


def test_short_ramp_fails():
    with pytest.raises(linearity.LevelError, match="needs 1024 levels"):
        linearity.ramp_dnl_inl(ramp()[:1000])


def test_missing_transition_fails():
    levels = {0: -0.5, 1023: 0.5, 128: 0.0}
    with pytest.raises(linearity.LevelError, match="no level for code 127"):
        linearity.transition_dnl(levels, 128)


def test_inverted_endpoints_fail():
    with pytest.raises(linearity.LevelError, match="not above"):
        linearity.lsb({0: 0.5, 1023: -0.5})
