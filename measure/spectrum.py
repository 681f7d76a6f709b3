#-------------------------------------------------------------------------------
# spectrum.py  SFDR and SNDR of a coherently sampled tone
#-------------------------------------------------------------------------------

import argparse
import math
import re
import sys

import numpy as np

FULL_SCALE = 0.5      # peak of a full-scale sine, volts differential
MIN_POINTS = 64

HEADER = re.compile(r"^#\s*tone bin\s+(\d+)\s+of\s+(\d+)\s*$")
SAMPLE = re.compile(r"^\s*(\d+)\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf|infinity))\s*$", re.I)


class SpectrumError(ValueError):
    pass


def check_tone(tone_bin, count):
    if count < MIN_POINTS or count & (count - 1):
        raise SpectrumError(f"a record needs a power of two of at least {MIN_POINTS} points, not {count}")
    if not 0 < tone_bin < count // 2:
        raise SpectrumError(f"tone bin {tone_bin} is outside 1 to {count // 2 - 1}")
    if math.gcd(tone_bin, count) != 1:
        raise SpectrumError(f"tone bin {tone_bin} and {count} points are not coprime")


def read_record(path):
    """Samples and tone bin of a record with a '# tone bin B of N' header."""
    tone_bin = count = None
    samples = []
    number = 0
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            where = f"{path}:{number}"
            text = line.strip()

            # Header and comments
            if header := HEADER.match(text):
                if count is not None:
                    raise SpectrumError(f"{where}: a second tone header")
                tone_bin, count = int(header[1]), int(header[2])
                try:
                    check_tone(tone_bin, count)
                except SpectrumError as error:
                    raise SpectrumError(f"{where}: {error}") from None
                continue
            if text.startswith("#"):
                continue

            # Samples
            match = SAMPLE.match(line)
            if not match:
                raise SpectrumError(f"{where}: not an 'index value' line: {text!r}")
            if count is None:
                raise SpectrumError(f"{where}: sample before the '# tone bin B of N' header")
            index, value = int(match[1]), float(match[2])
            if len(samples) == count:
                raise SpectrumError(f"{where}: more than the {count} samples of the header")
            if index != len(samples):
                raise SpectrumError(f"{where}: index {index} where {len(samples)} was expected")
            if not math.isfinite(value):
                raise SpectrumError(f"{where}: sample {index} is {value}")
            samples.append(value)

    if number == 0:
        raise SpectrumError(f"{path}:1: the file is empty")
    if count is None:
        raise SpectrumError(f"{path}:{number}: no '# tone bin B of N' header")
    if len(samples) < count:
        raise SpectrumError(f"{path}:{number}: the record ends after {len(samples)} of {count} samples")
    return np.array(samples), tone_bin


def fold(frequency_bin, count):
    """Bin in 0 to N/2 on which a tone of this bin lands after sampling."""
    folded = frequency_bin % count
    return min(folded, count - folded)


def db(ratio):
    return 10 * math.log10(ratio) if ratio > 0 else -math.inf


def analyse(samples, tone_bin, harmonics=9):
    """SFDR, SNDR, level and harmonics of a tone that sits exactly on one bin."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1:
        raise SpectrumError(f"a record is one row of samples, not an array of shape {samples.shape}")
    count = samples.size
    check_tone(tone_bin, count)
    if not np.all(np.isfinite(samples)):
        raise SpectrumError(f"sample {np.flatnonzero(~np.isfinite(samples))[0]} is not finite")
    if not 2 <= harmonics < count // 2:
        raise SpectrumError(f"harmonics must be from 2 to {count // 2 - 1}, not {harmonics}")

    # Single-sided power per bin, rectangular window
    power = np.abs(np.fft.rfft(samples)) ** 2 / count**2
    power[1:count // 2] *= 2

    # Carrier against every other bin but DC
    carrier = power[tone_bin]
    spurs = power.copy()
    spurs[[0, tone_bin]] = 0.0
    worst = int(np.argmax(spurs))
    if not power[1:].any():
        raise SpectrumError("the record holds nothing but DC")
    if spurs[worst] >= carrier:
        raise SpectrumError(f"bin {worst}, not the tone bin {tone_bin}, is the largest outside DC")
    if spurs[worst] == 0:
        raise SpectrumError("the record holds nothing but the carrier and DC, so SFDR is not defined")

    bins = [fold(order * tone_bin, count) for order in range(2, harmonics + 1)]
    return {
        "sfdr_db":        db(carrier / spurs[worst]),
        "sndr_db":        db(carrier / spurs.sum()),
        "signal_dbfs":    db(carrier / (FULL_SCALE**2 / 2)),
        "worst_spur_bin": worst,
        "hd_bins":        bins,
        "hd_db":          [db(power[harmonic] / carrier) for harmonic in bins],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.spectrum",
                                     description="SFDR and SNDR of a coherently sampled tone record")
    parser.add_argument("record", help="record file with a '# tone bin B of N' header")
    arguments = parser.parse_args(argv)
    try:
        result = analyse(*read_record(arguments.record))
    except (SpectrumError, OSError) as error:
        sys.exit(f"spectrum: {error}")
    for name in ("sfdr_db", "sndr_db", "signal_dbfs"):
        print(f"{name} = {result[name]:.3f}")


if __name__ == "__main__":
    main()
