#-------------------------------------------------------------------------------
# converge.py  Reruns a circuit run at a quarter of its step limit
#-------------------------------------------------------------------------------

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import convergence, linearity, ngspice_log  # noqa: E402

TRAN = re.compile(r"^\.tran\s+([\d.]+)n\s+(\S+)\s*$", re.M)
VDD = re.compile(r"^\.param vdd=([\d.]+)\s*$", re.M)


def quarter_deck(run, out):
    """Copies a signoff run folder with the step limit of its .tran cut to a quarter."""
    deck = (run / "run.sp").read_text()
    steps = TRAN.findall(deck)
    if len(steps) != 1:
        raise SystemExit(f"converge: expected one '.tran STEPn STOP' line in {run / 'run.sp'}, found {len(steps)}")
    step = float(steps[0][0])
    out.mkdir(parents=True, exist_ok=True)
    (out / "run.sp").write_text(TRAN.sub(lambda match: f".tran {step / 4:g}n {match[2]}", deck))
    shutil.copy(run / "cells.spice", out / "cells.spice")
    spiceinit = run.parents[2] / "spice" / ".spiceinit"
    if not spiceinit.exists():
        raise SystemExit(f"converge: no {spiceinit}")
    shutil.copy(spiceinit, out / ".spiceinit")
    return step


def main():
    parser = argparse.ArgumentParser(description="Reruns a circuit run at a quarter of its step limit")
    parser.add_argument("run", type=Path, help="folder of a circuit run (spec/circuit/CORNER under a signoff sim folder)")
    parser.add_argument("--out", type=Path, help="folder of the rerun (default: RUN/quarter)")
    parser.add_argument("--reuse", action="store_true", help="compare with an existing rerun log")
    arguments = parser.parse_args()
    run = arguments.run.resolve()
    out = (arguments.out or run / "quarter").resolve()
    vdd = VDD.findall((run / "run.sp").read_text())
    if len(set(vdd)) != 1:
        raise SystemExit(f"converge: no single value of '.param vdd=' in {run / 'run.sp'}")

    if not arguments.reuse:
        step = quarter_deck(run, out)
        print(f"rerun of {run} at a step limit of {step / 4:g} ns in {out}", flush=True)
        with open(out / "run.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, stdout=log, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise SystemExit(f"converge: ngspice exited with {result.returncode}, see {out / 'run.log'}")

    normal, normal_cpu = ngspice_log.read(run / "run.log")
    fine, fine_cpu = ngspice_log.read(out / "run.log")
    changes, largest, compared = convergence.compare(normal, fine, float(vdd[0]))
    for name, values in (("normal", normal), ("quarter", fine)):
        codes = convergence.trims(values, float(vdd[0]))
        print(f"trims {name:<8}" + " ".join(f"{key}={code}" for key, code in sorted(codes.items())))
    if "cal" not in compared:
        print("the trims differ, so the calibrated block is listed but not compared")

    print(f"{'block':<6}{'code':>6}{'change (LSB)':>14}")
    for (block, code), change in changes.items():
        print(f"{block:<6}{code:>6}{change:>14.4f}")
    print(f"largest_change_lsb = {largest:.4f}")
    print(f"cpu_normal_s = {normal_cpu}")
    print(f"cpu_quarter_s = {fine_cpu}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice_log.LogError, linearity.LevelError, FileNotFoundError) as error:
        print(f"converge: {error}", file=sys.stderr)
        sys.exit(1)
