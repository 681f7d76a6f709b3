#-------------------------------------------------------------------------------
# compare_model.py  Model against transistor runs at each corner
#-------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import ngspice_log  # noqa: E402

FIGURES = ["midcode_step_lsb", "dnl_cal_128_lsb", "dnl_cal_256_lsb", "dnl_cal_512_lsb",
           "dnl_precal_128_lsb", "dnl_precal_256_lsb", "dnl_precal_512_lsb"]


def figures(path):
    if not path.exists():
        raise SystemExit(f"compare_model: {path} is missing")
    values, _ = ngspice_log.read(path)
    try:
        return dict(zip(FIGURES, ngspice_log.need(values, *FIGURES)))
    except ngspice_log.LogError as error:
        raise SystemExit(f"compare_model: {path}: {error}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="signoff sim output with the model and circuit benches")
    arguments = parser.parse_args()

    corners = sorted(path.name for path in (arguments.folder / "spec" / "model").iterdir() if path.is_dir())
    if not corners:
        raise SystemExit(f"compare_model: no model runs under {arguments.folder}")
    print(f"{'corner':10} {'figure':20} {'model':>8} {'circuit':>8} {'diff':>8}")
    worst = 0.0
    for corner in corners:
        model = figures(arguments.folder / "spec" / "model" / corner / "command.log")
        circuit = figures(arguments.folder / "spec" / "circuit" / corner / "post.log")
        for name in FIGURES:
            difference = model[name] - circuit[name]
            worst = max(worst, abs(difference)) if "precal" not in name else worst
            print(f"{corner:10} {name:20} {model[name]:8.3f} {circuit[name]:8.3f} {difference:8.3f}")
    print(f"largest difference after calibration = {worst:.3f} LSB")


if __name__ == "__main__":
    main()
