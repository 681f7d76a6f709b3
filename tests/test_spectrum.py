#-------------------------------------------------------------------------------
# test_spectrum.py  Tests of the SFDR and SNDR analysis
#-------------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import spectrum

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]
POINTS = 4096
TONE_BIN = 491
AMPLITUDE = 0.45


def tone(amplitude=AMPLITUDE, frequency_bin=TONE_BIN, points=POINTS, phase=0.3):
    return amplitude * np.sin(2 * np.pi * frequency_bin * np.arange(points) / points + phase)


def below_carrier(dbc, frequency_bin, phase=1.0):
    return tone(AMPLITUDE * 10 ** (dbc / 20), frequency_bin, phase=phase)


def write_record(path, samples, tone_bin):
    lines = [f"# tone bin {tone_bin} of {len(samples)}"]
    lines += [f"{index} {value:.9f}" for index, value in enumerate(samples)]
    path.write_text("\n".join(lines) + "\n")


# Tones of known amplitude

@pytest.mark.parametrize("amplitude, dbfs", [
    (0.5, 0.0),
    (0.45, -0.915),
    (0.25, -6.021),
    (0.05, -20.0),
])
def test_level_of_a_pure_tone(amplitude, dbfs):
    result = spectrum.analyse(tone(amplitude), TONE_BIN)
    assert result["signal_dbfs"] == pytest.approx(dbfs, abs=0.01)
    assert result["sfdr_db"] > 200


@pytest.mark.parametrize("phase", [0.0, 1.0, 2.5])
def test_offset_and_phase_change_nothing(phase):
    samples = 0.12 + tone(phase=phase) + below_carrier(-70, 2 * TONE_BIN)
    result = spectrum.analyse(samples, TONE_BIN)
    assert result["signal_dbfs"] == pytest.approx(-0.915, abs=0.01)
    assert result["sfdr_db"] == pytest.approx(70, abs=0.01)
    assert result["sndr_db"] == pytest.approx(70, abs=0.01)


# Known harmonics

def test_second_and_third_harmonic():
    samples = tone() + below_carrier(-70, 2 * TONE_BIN) + below_carrier(-65, 3 * TONE_BIN)
    result = spectrum.analyse(samples, TONE_BIN)
    assert result["hd_bins"][:2] == [982, 1473]
    assert result["hd_db"][0] == pytest.approx(-70, abs=0.01)
    assert result["hd_db"][1] == pytest.approx(-65, abs=0.01)
    assert max(result["hd_db"][2:]) < -150
    assert result["sfdr_db"] == pytest.approx(65, abs=0.01)
    assert result["worst_spur_bin"] == 1473
    combined = -10 * math.log10(10 ** -7 + 10 ** -6.5)
    assert combined == pytest.approx(63.81, abs=0.01)
    assert result["sndr_db"] == pytest.approx(combined, abs=0.01)


def test_aliased_harmonics_are_read_on_their_folded_bins():
    # The 5th folds about N/2 and the 9th wraps past N; both are generated at
    # their true frequency so the sampling does the aliasing.
    samples = tone() + below_carrier(-72, 5 * TONE_BIN) + below_carrier(-68, 9 * TONE_BIN)
    result = spectrum.analyse(samples, TONE_BIN)
    assert spectrum.fold(5 * TONE_BIN, POINTS) == 1641
    assert spectrum.fold(9 * TONE_BIN, POINTS) == 323
    assert result["hd_bins"] == [982, 1473, 1964, 1641, 1150, 659, 168, 323]
    assert result["hd_db"][3] == pytest.approx(-72, abs=0.01)
    assert result["hd_db"][7] == pytest.approx(-68, abs=0.01)
    assert result["worst_spur_bin"] == 323
    assert result["sfdr_db"] == pytest.approx(68, abs=0.01)


def test_spur_on_a_wrong_bin_is_no_harmonic_but_limits_sfdr():
    samples = tone() + below_carrier(-70, 982) + below_carrier(-60, 983)
    result = spectrum.analyse(samples, TONE_BIN)
    assert result["hd_db"][0] == pytest.approx(-70, abs=0.01)
    assert all(abs(level + 60) > 5 for level in result["hd_db"])
    assert result["worst_spur_bin"] == 983
    assert result["sfdr_db"] == pytest.approx(60, abs=0.01)


def test_spur_beside_the_harmonic_bin_alone():
    result = spectrum.analyse(tone() + below_carrier(-60, 983), TONE_BIN)
    assert result["hd_db"][0] < -150
    assert result["sfdr_db"] == pytest.approx(60, abs=0.01)


# Known noise

def test_white_noise_of_known_rms():
    points, tone_bin = 16384, 1965
    rms = AMPLITUDE / math.sqrt(2) / 1000
    noise = np.random.default_rng(1).normal(0.0, rms, points)
    result = spectrum.analyse(tone(frequency_bin=tone_bin, points=points) + noise, tone_bin)
    expected = 10 * math.log10(AMPLITUDE**2 / 2 / rms**2)
    assert expected == pytest.approx(60.0)
    assert result["sndr_db"] == pytest.approx(expected, abs=0.2)


def test_ideal_ten_bit_quantization():
    lsb = 1.0 / 1024
    codes = np.clip(np.round(tone(0.5) / lsb - 0.5), -512, 511)
    result = spectrum.analyse((codes + 0.5) * lsb, TONE_BIN)
    assert result["sndr_db"] == pytest.approx(6.02 * 10 + 1.76, abs=0.2)


# Worst spur in either order

@pytest.mark.parametrize("low_dbc, high_dbc, worst_bin, sfdr", [
    (-66, -72, 700, 66),
    (-72, -66, 1500, 66),
])
def test_worst_of_two_spurs(low_dbc, high_dbc, worst_bin, sfdr):
    samples = tone() + below_carrier(low_dbc, 700) + below_carrier(high_dbc, 1500)
    result = spectrum.analyse(samples, TONE_BIN)
    assert result["worst_spur_bin"] == worst_bin
    assert result["sfdr_db"] == pytest.approx(sfdr, abs=0.01)
    combined = -10 * math.log10(10 ** -6.6 + 10 ** -7.2)
    assert result["sndr_db"] == pytest.approx(combined, abs=0.01)


# Record files

def test_small_record_reads_back():
    samples, tone_bin = spectrum.read_record(CASES / "spectrum_small.txt")
    assert tone_bin == 5
    assert samples.shape == (64,)
    assert spectrum.analyse(samples, tone_bin)["signal_dbfs"] == pytest.approx(-0.915, abs=0.01)


def test_round_trip_through_a_file(tmp_path):
    samples = tone() + below_carrier(-70, 2 * TONE_BIN)
    path = tmp_path / "record.txt"
    write_record(path, samples, TONE_BIN)
    read, tone_bin = spectrum.read_record(path)
    assert tone_bin == TONE_BIN
    assert np.max(np.abs(read - samples)) < 1e-9
    result = spectrum.analyse(read, tone_bin)
    assert result["signal_dbfs"] == pytest.approx(-0.915, abs=0.01)
    assert result["hd_db"][0] == pytest.approx(-70, abs=0.01)
    assert result["sfdr_db"] == pytest.approx(70, abs=0.01)


def test_command_line_prints_the_figures(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, tone() + below_carrier(-70, 2 * TONE_BIN), TONE_BIN)
    run = subprocess.run([sys.executable, "-m", "measure.spectrum", str(path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert list(figures) == ["sfdr_db", "sndr_db", "signal_dbfs"]
    assert float(figures["sfdr_db"]) == pytest.approx(70, abs=0.01)
    assert float(figures["sndr_db"]) == pytest.approx(70, abs=0.01)
    assert float(figures["signal_dbfs"]) == pytest.approx(-0.915, abs=0.01)


def test_command_line_fails_on_a_bad_record():
    run = subprocess.run([sys.executable, "-m", "measure.spectrum", str(CASES / "spectrum_truncated.txt")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "spectrum_truncated.txt:42: the record ends after 40 of 64 samples" in run.stderr


# Bad records must fail

@pytest.mark.parametrize("name, line, words", [
    ("spectrum_truncated.txt", 42, "the record ends after 40 of 64 samples"),
    ("spectrum_too_long.txt", 67, "more than the 64 samples"),
    ("spectrum_garbled.txt", 20, "not an 'index value' line"),
    ("spectrum_no_header.txt", 2, "sample before the '# tone bin B of N' header"),
    ("spectrum_two_headers.txt", 3, "a second tone header"),
    ("spectrum_out_of_order.txt", 23, "index 21 where 20 was expected"),
    ("spectrum_repeated.txt", 24, "index 20 where 21 was expected"),
    ("spectrum_nan.txt", 36, "sample 33 is nan"),
    ("spectrum_not_power_of_two.txt", 2, "power of two of at least 64 points, not 96"),
    ("spectrum_not_coprime.txt", 2, "not coprime"),
])
def test_bad_record_fails_with_file_and_line(name, line, words):
    with pytest.raises(spectrum.SpectrumError, match=f"{name}:{line}: .*{words}"):
        spectrum.read_record(CASES / name)


def test_empty_record_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(spectrum.SpectrumError, match="empty.txt:1: the file is empty"):
        spectrum.read_record(path)


def test_comments_only_fail(tmp_path):
    path = tmp_path / "comments.txt"
    path.write_text("# model bench record\n# nothing follows\n")
    with pytest.raises(spectrum.SpectrumError, match="comments.txt:2: no '# tone bin B of N' header"):
        spectrum.read_record(path)


def test_missing_record_fails():
    with pytest.raises(FileNotFoundError):
        spectrum.read_record(CASES / "no_such_record.txt")


# Bad samples must fail

@pytest.mark.parametrize("samples, tone_bin, words", [
    (tone(points=48), 5, "at least 64 points, not 48"),
    (np.zeros(POINTS), TONE_BIN, "nothing but DC"),
    (np.full(POINTS, 0.3), TONE_BIN, "nothing but DC"),
    (np.where(np.arange(POINTS) == 9, np.nan, tone()), TONE_BIN, "sample 9 is not finite"),
    (tone(), 490, "not coprime"),
    (tone(), 2049, "outside 1 to 2047"),
    (tone() + below_carrier(3, 700), TONE_BIN, "bin 700, not the tone bin 491"),
    (tone(frequency_bin=493), TONE_BIN, "bin 493, not the tone bin 491"),
])
def test_bad_samples_fail(samples, tone_bin, words):
    with pytest.raises(spectrum.SpectrumError, match=words):
        spectrum.analyse(samples, tone_bin)
