#-------------------------------------------------------------------------------
# post_comparator_noise.py  Decision noise of the lone comparator
#-------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from benches.post_noise import NoiseError, comparator_estimate
from measure import ngspice_log


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    values, _ = ngspice_log.read(folder / "run.log")
    for name, value in comparator_estimate(folder, values).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, ngspice_log.LogError, KeyError, ValueError, OSError) as error:
        print(f"post_comparator_noise: {error}", file=sys.stderr)
        sys.exit(1)
