#-------------------------------------------------------------------------------
# post_noise.py  Output and decision noise with kT/C of the array
#-------------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

from measure import ngspice_log

BOLTZMANN = 1.380649e-23
LSB_V = 1.0 / 1024
CALIBRATION_LSB_V = 0.488e-3


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    values, _ = ngspice_log.read(folder / "run.log")
    c_half_pf, out_flip_uv, decision_flip_uv = ngspice_log.need(values, "c_half_pf", "out_flip_uv", "decision_flip_uv")

    # Each half samples kT/C on its top plate and flips it to its output,
    # so the differential output carries twice that variance.
    # Both totals are estimates, stationary .noise of the flip phase plus kT/C.
    ktc_uv = math.sqrt(2 * BOLTZMANN * kelvin / (c_half_pf * 1e-12)) * 1e6
    out_uv = math.hypot(out_flip_uv, ktc_uv)
    decision_uv = math.hypot(decision_flip_uv, ktc_uv)

    figures = {
        "ktc_uv": ktc_uv,
        "out_noise_uv": out_uv,
        "out_noise_lsb": out_uv * 1e-6 / LSB_V,
        "decision_noise_uv": decision_uv,
        "decision_noise_lsb": decision_uv * 1e-6 / CALIBRATION_LSB_V,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice_log.LogError, KeyError, ValueError) as error:
        print(f"post_noise: {error}", file=sys.stderr)
        sys.exit(1)
