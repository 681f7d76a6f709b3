#-------------------------------------------------------------------------------
# startup_cal.py  Calibration with RST_N released at the supply ramp's end
#-------------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import ngspice_log  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

SUPPLY = re.compile(r"^(vdd vdd 0|vbias_supply bias_supply 0) \{vdd\}$", re.M)
RELEASE = re.compile(r"^vrst rst_source 0 pwl\(0 0 (\d+)n 0 ", re.M)
TRIMS = [f"trim_{half}{bit}" for half in "pn" for bit in (7, 8, 9)]


def ramped(deck):
    """The circuit deck with both supplies ramped from zero up to the RST_N edge."""
    release = RELEASE.search(deck)
    if not release:
        raise SystemExit("startup_cal: no RST_N source in the deck")
    ramp = f"pwl(0 0 {release[1]}n {{vdd}})"
    deck, count = SUPPLY.subn(lambda match: f"{match[1]} {ramp}", deck)
    if count != 2:
        raise SystemExit(f"startup_cal: found {count} supply sources in the deck, not 2")
    return deck


def figures(folder):
    """Trim codes and DNL from the circuit figures, calibration time from the deck's log."""
    values = ngspice_log.read(folder / "run.log")[0] | ngspice_log.read(folder / "post.log")[0]
    return dict(zip(TRIMS + ["cal_cycles", "dnl_cal_lsb"], ngspice_log.need(values, *TRIMS, "cal_cycles", "dnl_cal_lsb")))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of a circuit run at tt under build/signoff")
    parser.add_argument("--out", type=Path, default=Path("build/startup_cal"))
    arguments = parser.parse_args()
    for name in ("run.sp", "run.log", "cells.spice", "post.log"):
        if not (arguments.run / name).exists():
            raise SystemExit(f"startup_cal: {arguments.run / name} is missing")

    if arguments.out.exists():
        shutil.rmtree(arguments.out)
    arguments.out.mkdir(parents=True)
    (arguments.out / "run.sp").write_text(ramped((arguments.run / "run.sp").read_text()))
    shutil.copy(arguments.run / "cells.spice", arguments.out / "cells.spice")
    (arguments.out / ".spiceinit").write_text(SPICEINIT)
    with open(arguments.out / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=arguments.out, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"startup_cal: ngspice failed, see {arguments.out / 'run.log'}")

    environment = dict(os.environ, SIGNOFF_DIR=str(arguments.out.resolve()), SIGNOFF_VDD="1.8",
                       SIGNOFF_VREFP="1.3", SIGNOFF_VREFN="0.8", PYTHONPATH=str(ROOT))
    with open(arguments.out / "post.log", "w") as log:
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "post_circuit.py")], env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"startup_cal: the circuit figures failed, see {arguments.out / 'post.log'}")

    ramp, steady = figures(arguments.out), figures(arguments.run)
    print(f"{'figure':14} {'ramp':>8} {'steady':>8}")
    for name in ramp:
        print(f"{name:14} {ramp[name]:8.3f} {steady[name]:8.3f}")
    moved = [name for name in TRIMS if abs(ramp[name] - steady[name]) > 1]
    print(f"trim codes more than one code apart = {len(moved)}")
    if moved or ramp["cal_cycles"] > 100:
        sys.exit(1)


if __name__ == "__main__":
    main()
