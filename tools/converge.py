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
TRIM_BUFFER = re.compile(r"^(xb_R([PN])(\d)_(\d)\s+)L_R[PN]\d_\d(\s)", re.M | re.I)


def hold_trims(deck, codes):
    """Ties each trim buffer's input to a rail, so the run converts with these trims throughout."""
    def tie(match):
        bit = codes[f"{match[2].lower()}{match[3]}"] >> int(match[4]) & 1
        return f"{match[1]}{'VDD' if bit else 'VSS'}{match[5]}"
    deck, count = TRIM_BUFFER.subn(tie, deck)
    if count != 24:
        raise SystemExit(f"converge: found {count} trim buffers in the deck, not 24")
    return deck


def copy_deck(run, out, divide, codes=None):
    """Copies a signoff run folder with the step limit of its .tran divided by divide."""
    deck = (run / "run.sp").read_text()
    steps = TRAN.findall(deck)
    if len(steps) != 1:
        raise SystemExit(f"converge: expected one '.tran STEPn STOP' line in {run / 'run.sp'}, found {len(steps)}")
    step = float(steps[0][0])
    if codes is not None:
        deck = hold_trims(deck, codes)
    out.mkdir(parents=True, exist_ok=True)
    (out / "run.sp").write_text(TRAN.sub(lambda match: f".tran {step / divide:g}n {match[2]}", deck))
    shutil.copy(run / "cells.spice", out / "cells.spice")
    spiceinit = run.parents[2] / "spice" / ".spiceinit"
    if not spiceinit.exists():
        raise SystemExit(f"converge: no {spiceinit}")
    shutil.copy(spiceinit, out / ".spiceinit")
    return step / divide


def simulate(out):
    with open(out / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"converge: ngspice exited with {result.returncode}, see {out / 'run.log'}")


def main():
    parser = argparse.ArgumentParser(description="Reruns a circuit run at a quarter of its step limit")
    parser.add_argument("run", type=Path, help="folder of a circuit run (spec/circuit/CORNER under a signoff sim folder)")
    parser.add_argument("--out", type=Path, help="folder of the rerun (default: RUN/quarter)")
    parser.add_argument("--reuse", action="store_true", help="compare with an existing rerun log")
    parser.add_argument("--hold-trims", action="store_true",
                        help="rerun both step limits with the run's final trims held from the start")
    arguments = parser.parse_args()
    run = arguments.run.resolve()
    vdd = VDD.findall((run / "run.sp").read_text())
    if len(set(vdd)) != 1:
        raise SystemExit(f"converge: no single value of '.param vdd=' in {run / 'run.sp'}")
    vdd = float(vdd[0])

    # With the trims held, calibration cannot flip a trim between the two
    # step limits, so the calibrated block is compared too.
    if arguments.hold_trims:
        codes = convergence.trims(ngspice_log.read(run / "run.log")[0], vdd)
        base = (arguments.out or run / "held").resolve()
        normal_folder, fine_folder = base / "normal", base / "quarter"
        if not arguments.reuse:
            for folder, divide in ((normal_folder, 1), (fine_folder, 4)):
                step = copy_deck(run, folder, divide, codes)
                print(f"run of {run} with its trims held, step limit {step:g} ns, in {folder}", flush=True)
                simulate(folder)
    else:
        normal_folder, fine_folder = run, (arguments.out or run / "quarter").resolve()
        if not arguments.reuse:
            step = copy_deck(run, fine_folder, 4)
            print(f"rerun of {run} at a step limit of {step:g} ns in {fine_folder}", flush=True)
            simulate(fine_folder)

    normal, normal_cpu = ngspice_log.read(normal_folder / "run.log")
    fine, fine_cpu = ngspice_log.read(fine_folder / "run.log")
    changes, largest, compared = convergence.compare(normal, fine, vdd)
    for name, values in (("normal", normal), ("quarter", fine)):
        codes = convergence.trims(values, vdd)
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
