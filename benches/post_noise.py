#-------------------------------------------------------------------------------
# post_noise.py  Output noise and decision noise estimates
#-------------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

from measure import ngspice_log

BOLTZMANN = 1.380649e-23
LSB_V = 1.0 / 1024
CALIBRATION_LSB_V = 0.488e-3

# PH1 fall to the STROBE rise in the clock generator's transient, 48.1 ns at
# ss_cold to 49.0 ns at ff_cold. The longest is taken, since a longer time
# weights the low-frequency noise more.
STORAGE_TO_STROBE = 49e-9

COMPARATOR_SPECTRA = ("latch_own", "frozen_1", "frozen_2")


class NoiseError(ValueError):
    pass


def read_spectrum(path):
    """Frequency and power density from a wrdata file of onoise_spectrum."""
    if not path.exists():
        raise NoiseError(f"{path.name} was not written")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[0] < 100 or table.shape[1] < 2 or not np.all(np.isfinite(table)):
        raise NoiseError(f"{path.name} does not hold a whole spectrum")
    return table[:, 0], table[:, 1] ** 2


def storage_weight(frequency):
    """Offset storage removes the noise that is the same at the PH1 fall and
    at the strobe, which leaves 4 sin^2(pi f T) of a slow source. Above
    1/(6T), where that weight reaches 1, the two samples are unrelated and
    the flip-phase noise counts once; its PH1 sample is the frozen part."""
    weight = 4 * np.sin(np.pi * frequency * STORAGE_TO_STROBE) ** 2
    return np.where(frequency < 1 / (6 * STORAGE_TO_STROBE), weight, 1.0)


def integral(frequency, density):
    return float(np.trapezoid(density, frequency))


def noise_sources(folder):
    """Generators of the lone comparator's noise run with a summary."""
    path = folder / "noise_sources.txt"
    if not path.exists():
        raise NoiseError(f"{path.name} was not written")
    names = [line.split(":")[0].strip() for line in path.read_text().splitlines() if line.strip().startswith("onoise_total")]
    if len(names) < 100:
        raise NoiseError(f"{path.name} lists {len(names)} noise generators")
    return names


def same_grid(spectra):
    names = list(spectra)
    frequency = spectra[names[0]][0]
    for name in names[1:]:
        other = spectra[name][0]
        if other.shape != frequency.shape or not np.allclose(other, frequency):
            raise NoiseError(f"{name} has another frequency grid than {names[0]}")
    return frequency


def core_estimate(folder, kelvin, values):
    """Output noise and the core's weighted flip-phase noise at the latch
    inputs, from the noise bench's log and spectrum."""
    c_half_pf, out_flip_uv, gain_core = ngspice_log.need(values, "c_half_pf", "out_flip_uv", "comparator_gain")
    frequency, density = read_spectrum(folder / "latch_core.txt")

    # Each half samples kT/C on its top plate and flips it to its output,
    # so the differential output carries twice that variance.
    ktc_uv = math.sqrt(2 * BOLTZMANN * kelvin / (c_half_pf * 1e-12)) * 1e6
    out_uv = math.hypot(out_flip_uv, ktc_uv)

    # Referred to the OTA output by the in-band gain at 100 kHz
    core_flip_uv = math.sqrt(integral(frequency, density * storage_weight(frequency))) / gain_core * 1e6

    return {
        "ktc_uv": ktc_uv,
        "out_noise_uv": out_uv,
        "out_noise_lsb": out_uv * 1e-6 / LSB_V,
        "core_flip_uv": core_flip_uv,
    }


def comparator_estimate(folder, values):
    """The lone comparator's own decision noise, from the comparator noise
    bench's log and spectra."""
    gain_g2, gain_g3, poly_uv = ngspice_log.need(values, "own_gain_g2", "own_gain_g3", "poly_resistor_uv")
    spectra = {name: read_spectrum(folder / f"{name}.txt") for name in COMPARATOR_SPECTRA}
    frequency = same_grid(spectra)
    weight = storage_weight(frequency)

    # The storage resistors of the deck must add nothing, and the kit's
    # poly resistors must make noise at all.
    sources = noise_sources(folder)
    storage_generators = sum("rstore" in name for name in sources)
    if storage_generators:
        raise NoiseError(f"{storage_generators} noise generators belong to the storage resistors")
    if not poly_uv > 0:
        raise NoiseError(f"the stage 1 load resistor gives {poly_uv} uV of noise")

    # Referred to the OTA output by the in-band gains at 100 kHz
    frozen_1_uv = math.sqrt(integral(frequency, spectra["frozen_1"][1])) / gain_g2 * 1e6
    frozen_2_uv = math.sqrt(integral(frequency, spectra["frozen_2"][1])) / gain_g3 * 1e6
    own_flip_uv = math.sqrt(integral(frequency, spectra["latch_own"][1] * weight)) / gain_g3 * 1e6
    own_flip_full_uv = math.sqrt(integral(frequency, spectra["latch_own"][1])) / gain_g3 * 1e6
    own_uv = math.sqrt(frozen_1_uv ** 2 + frozen_2_uv ** 2 + own_flip_uv ** 2)

    return {
        "storage_resistor_generators": storage_generators,
        "comparator_frozen_1_uv": frozen_1_uv,
        "comparator_frozen_2_uv": frozen_2_uv,
        "comparator_flip_uv": own_flip_uv,
        "comparator_flip_unweighted_uv": own_flip_full_uv,
        "comparator_noise_uv": own_uv,
    }


def decision_estimate(folder, core, comparator):
    """The whole decision noise: the frozen parts, the core's weighted
    flip-phase part and the array's kT/C. Both benches must have written
    their latch spectra into the folder."""
    same_grid({name: read_spectrum(folder / f"{name}.txt") for name in ("latch_core", "latch_own")})
    frozen = comparator["comparator_frozen_1_uv"] ** 2 + comparator["comparator_frozen_2_uv"] ** 2
    decision_uv = math.sqrt(frozen + core["core_flip_uv"] ** 2 + core["ktc_uv"] ** 2)
    surplus = core["core_flip_uv"] ** 2 - comparator["comparator_flip_uv"] ** 2
    if surplus < 0:
        raise NoiseError(f"the core's flip-phase noise ({core['core_flip_uv']:.4g} uV) is below "
                         f"the lone comparator's ({comparator['comparator_flip_uv']:.4g} uV)")
    return {
        "ota_array_noise_uv": math.sqrt(surplus + core["ktc_uv"] ** 2),
        "decision_noise_uv": decision_uv,
        "decision_noise_lsb": decision_uv * 1e-6 / CALIBRATION_LSB_V,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    values, _ = ngspice_log.read(folder / "run.log")
    for name, value in core_estimate(folder, kelvin, values).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, ngspice_log.LogError, KeyError, ValueError, OSError) as error:
        print(f"post_noise: {error}", file=sys.stderr)
        sys.exit(1)
