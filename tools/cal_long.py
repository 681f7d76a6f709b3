#-------------------------------------------------------------------------------
# cal_long.py  Full ramps and long spectra from the model
#-------------------------------------------------------------------------------

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import linearity, spectrum  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "run_model.vvp"
SEEDS = range(1, 9)
POINTS, TONE_BIN = 16384, 1965


def run(parameters, seed):
    folder = parameters.parent / f"long_{seed}"
    folder.mkdir(exist_ok=True)
    command = ["vvp", "-n", str(MODEL), f"+params={parameters}", f"+out={folder}", "+ramp",
               f"+mismatch_seed={seed}", f"+noise_seed={seed}", f"+points={POINTS}", f"+tone_bin={TONE_BIN}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise SystemExit(f"cal_long: the model failed in {folder}: {(result.stdout + result.stderr)[-300:]}")
    ramp = linearity.read_levels(folder / "ramp.txt")
    dnl, inl = linearity.ramp_dnl_inl([ramp[code] for code in range(linearity.CODES)])
    samples, tone_bin = spectrum.read_record(folder / "tone.txt")
    result = spectrum.analyse(samples, tone_bin)
    return {"seed": seed, "dnl": float(np.abs(dnl).max()), "inl": float(np.abs(inl).max()),
            "dnl_msb": max(abs(dnl[code - 1]) for code in linearity.MSB_TRANSITIONS),
            "sfdr": result["sfdr_db"], "sndr": result["sndr_db"]}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="signoff sim output of the model bench")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args()
    if not MODEL.exists():
        raise SystemExit(f"cal_long: {MODEL} is not built")

    runs = sorted((arguments.folder / "spec" / "model").glob("*/params.txt"))
    if not runs:
        raise SystemExit(f"cal_long: no model parameters under {arguments.folder}")
    jobs = [(parameters, seed) for parameters in runs for seed in SEEDS]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    print(f"Model, {POINTS}-point tone on bin {TONE_BIN} ({10.0 * TONE_BIN / POINTS:.3f} MHz) and full ramp after calibration")
    print(f"{'corner':10} {'seed':>4} {'DNL':>6} {'MSB DNL':>8} {'INL':>6} {'SFDR dB':>8} {'SNDR dB':>8}")
    for (parameters, _), result in zip(jobs, results):
        print(f"{parameters.parent.name:10} {result['seed']:4d} {result['dnl']:6.3f} {result['dnl_msb']:8.3f} "
              f"{result['inl']:6.3f} {result['sfdr']:8.2f} {result['sndr']:8.2f}")
    print(f"worst: DNL {max(r['dnl'] for r in results):.3f} LSB, INL {max(r['inl'] for r in results):.3f} LSB, "
          f"SFDR {min(r['sfdr'] for r in results):.2f} dB, SNDR {min(r['sndr'] for r in results):.2f} dB")


if __name__ == "__main__":
    main()
