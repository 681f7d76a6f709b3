#-------------------------------------------------------------------------------
# test_ngspice_log.py  Tests of the ngspice log reader
#-------------------------------------------------------------------------------

from pathlib import Path

import pytest

from measure import ngspice_log

CASES = Path(__file__).parent / "cases"


def test_values_and_cpu_time():
    values, seconds = ngspice_log.read(CASES / "ngspice_excerpt.txt")
    assert values["pre_p0"] == pytest.approx(0.27733)
    assert values["cal_cycles"] == pytest.approx(91.72)
    assert seconds == pytest.approx(12.5)


def test_failed_measure_is_missing():
    values, _ = ngspice_log.read(CASES / "ngspice_excerpt.txt")
    with pytest.raises(ngspice_log.LogError, match="no value for t_done"):
        ngspice_log.need(values, "t_done")


def test_nan_is_refused():
    values, _ = ngspice_log.read(CASES / "ngspice_excerpt.txt")
    with pytest.raises(ngspice_log.LogError, match="trim_p7_0 is nan"):
        ngspice_log.need(values, "trim_p7_0")


def test_missing_log_fails():
    with pytest.raises(FileNotFoundError):
        ngspice_log.read(CASES / "no_such.log")
