#-------------------------------------------------------------------------------
# datasheet_plots.py  Datasheet curves from a sign-off run
#-------------------------------------------------------------------------------

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import linearity, spectrum  # noqa: E402

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
SIZE = (6.0, 3.2)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


#-------------------------------------------------------------------------------
# Curves
#-------------------------------------------------------------------------------
def inl_dnl(run, path):
    levels = linearity.read_levels(run / "ramp.txt")
    dnl, inl = linearity.ramp_dnl_inl([levels[code] for code in range(linearity.CODES)])
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 4.0))
    top.plot(np.arange(1, linearity.CODES), dnl, linewidth=0.6)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(np.arange(linearity.CODES), inl, linewidth=0.6)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    top.set_title("Model after calibration, tt, mismatch seed 1", fontsize=9)
    save(figure, path)


def output_spectrum(run, path):
    samples, tone_bin = spectrum.read_record(run / "tone.txt")
    result = spectrum.analyse(samples, tone_bin)
    count = len(samples)
    power = np.abs(np.fft.rfft(samples - samples.mean()) / count) ** 2 * 2
    dbfs = 10 * np.log10(np.maximum(power, 1e-30) / (spectrum.FULL_SCALE ** 2 / 2))
    frequency = np.arange(len(dbfs)) * 10.0 / count
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequency[1:], dbfs[1:], linewidth=0.5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_ylim(-130, 5)
    axis.grid(alpha=0.3)
    axis.set_title(f"Model, tt, {count} points, SFDR {result['sfdr_db']:.1f} dB, SNDR {result['sndr_db']:.1f} dB",
                   fontsize=9)
    save(figure, path)


def settling(run, work, path):
    """Reruns the settle bench's own deck with its waveforms written out."""
    work.mkdir(parents=True, exist_ok=True)
    deck = (run / "run.sp").read_text()
    if ".end" not in deck:
        raise SystemExit(f"datasheet_plots: {run / 'run.sp'} has no .end")
    head, _, _ = deck.rpartition(".end")
    (work / "run.sp").write_text(head + ".control\nrun\nwrdata wave.txt v(outp)-v(outn) v(xdut.clkd2)\n.endc\n.end\n")
    (work / ".spiceinit").write_text(SPICEINIT)
    shutil.copy(run / "cells.spice", work / "cells.spice")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    if result.returncode != 0 or not (work / "wave.txt").exists():
        raise SystemExit(f"datasheet_plots: the settle deck failed in {work}")
    table = np.loadtxt(work / "wave.txt")
    time, output, clock = table[:, 0] * 1e9, table[:, 1], table[:, 3]
    window = (time > 250) & (time < 620)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(time[window], output[window], label="OUTP - OUTN")
    axis.plot(time[window], clock[window] / clock.max() * 0.6 - 0.3, linewidth=0.7, label="CLKd2 (scaled)")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("volts")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper left")
    axis.set_title(f"Full-scale steps, transistors with the extracted array, {run.name}", fontsize=9)
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, nargs="?", default=Path("build/signoff/thadrz"),
                        help="output of 'signoff run signoff/thadrz.toml'")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args()
    spec = arguments.folder / "spec"
    for needed in (spec / "model" / "tt" / "tone_1", spec / "settle" / "ss_hot"):
        if not needed.is_dir():
            raise SystemExit(f"datasheet_plots: {needed} is missing; run the sign-off first")

    inl_dnl(spec / "model" / "tt" / "tone_1", arguments.out / "inl_dnl.png")
    output_spectrum(spec / "model" / "tt" / "tone_1", arguments.out / "spectrum.png")
    settling(spec / "settle" / "ss_hot", Path("build/datasheet/settle"), arguments.out / "settling.png")


if __name__ == "__main__":
    main()
