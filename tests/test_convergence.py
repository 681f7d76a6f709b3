#-------------------------------------------------------------------------------
# test_convergence.py  Tests of the step-limit comparison
#-------------------------------------------------------------------------------

from pathlib import Path

import pytest

from measure import convergence, linearity, ngspice_log

CASES = Path(__file__).parent / "cases"


def values(name):
    return ngspice_log.read(CASES / name)[0]


def test_changes_come_back_in_lsb_with_their_sign():
    changes, largest, compared = convergence.compare(values("converge_normal.txt"), values("converge_quarter.txt"), 1.8)
    assert changes[("pre", 128)] == pytest.approx(0.03, abs=1e-6)
    assert changes[("pre", 256)] == pytest.approx(-0.08, abs=1e-6)
    assert changes[("cal", 512)] == pytest.approx(0.2, abs=1e-6)
    assert compared == {"pre", "cal"}
    assert largest == pytest.approx(0.2, abs=1e-6)


def test_worst_change_wins_in_either_order():
    _, forward, _ = convergence.compare(values("converge_normal.txt"), values("converge_quarter.txt"), 1.8)
    _, backward, _ = convergence.compare(values("converge_quarter.txt"), values("converge_normal.txt"), 1.8)
    assert forward == pytest.approx(-backward, abs=1e-6)


def test_flipped_trims_leave_the_calibrated_block_out():
    changes, largest, compared = convergence.compare(values("converge_flipped.txt"), values("converge_quarter.txt"), 1.8)
    assert compared == {"pre"}
    assert changes[("cal", 512)] == pytest.approx(0.2, abs=1e-6)
    assert largest == pytest.approx(0.03, abs=1e-6)


def test_trim_codes_are_read_bit_by_bit():
    codes = convergence.trims(values("converge_flipped.txt"), 1.8)
    assert codes["p9"] == 10
    assert codes["n7"] == 8


def test_missing_trims_fail():
    with pytest.raises(ngspice_log.LogError, match="six trim codes"):
        convergence.trims({"trim_p9_0": 0.0}, 1.8)


def test_missing_level_fails():
    partial = dict(values("converge_normal.txt"))
    del partial["cal_m128"]
    with pytest.raises(ngspice_log.LogError, match="cal_m128"):
        convergence.compare(partial, values("converge_quarter.txt"), 1.8)


def test_log_without_levels_fails():
    with pytest.raises(ngspice_log.LogError, match="no levels"):
        convergence.levels({"cal_cycles": 91.5})


def test_missing_full_scale_fails():
    fine = {key: value for key, value in values("converge_quarter.txt").items() if "1023" not in key}
    normal = {key: value for key, value in values("converge_normal.txt").items() if "1023" not in key}
    with pytest.raises(linearity.LevelError, match="1023"):
        convergence.compare(normal, fine, 1.8)
