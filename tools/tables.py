#-------------------------------------------------------------------------------
# tables.py  gm/ID and delay tables from ngspice sweeps
#-------------------------------------------------------------------------------

import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

DEVICES = {
    "nfet_01v8":     ("n", (0.15, 0.3, 0.5, 1.0)),
    "nfet_01v8_lvt": ("n", (0.15, 0.3, 0.5, 1.0)),
    "pfet_01v8":     ("p", (0.15, 0.3, 0.5, 1.0)),
    "pfet_01v8_lvt": ("p", (0.35, 0.5, 1.0)),
}
WIDTH = 10.0
DELAY_CELLS = ("inv_1", "buf_2", "buf_4", "clkdlybuf4s50_1", "dlymetal6s2s_1")
LOADS_FF = (5, 20, 80)
CORNERS = {
    "tt":      ("tt", "typical", "typical", 1.8, 27),
    "ss_cold": ("ss", "high", "high", 1.7, -20),
    "ss_hot":  ("ss", "high", "high", 1.7, 85),
    "ff_cold": ("ff", "low", "low", 1.9, -20),
    "ff_hot":  ("ff", "low", "low", 1.9, 85),
}
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A")
CELLS = KIT / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
INIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def models(corner):
    process, res, cap, vdd, temp = CORNERS[corner]
    lib = KIT / "libs.tech/combined/sky130.lib.spice"
    lines = [f".lib {lib} {process}", f".temp {temp}", f".param vdd={vdd}"]
    if res != "typical":
        # The kit pairs passive corners with typical transistors only
        rescap = KIT / f"libs.tech/combined/rescap/res_{res}__cap_{cap}.spice"
        lines.insert(1, f".include {rescap}")
    return "\n".join(lines)


def run(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600)
    if done.returncode or "Error" in done.stdout + done.stderr:
        raise RuntimeError(f"ngspice failed on {path}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def gm_id(corner, folder):
    vdd = CORNERS[corner][3]
    devices, saves = [], []
    for device, (kind, lengths) in DEVICES.items():
        for length in lengths:
            tag = f"{device}_{str(length).replace('.', 'p')}"
            gate, source = ("g", "0") if kind == "n" else ("gp", "vdd")
            area, perimeter = WIDTH * 0.29, 2 * WIDTH + 0.58
            devices.append(f"vd_{tag} d_{tag} 0 {{vdd/2}}")
            devices.append(f"x_{tag} d_{tag} {gate} {source} {source} sky130_fd_pr__{device} W={WIDTH} L={length}"
                           f" ad={area} as={area} pd={perimeter} ps={perimeter}")
            saves.append((device, length, tag))
    data = folder / "gmid.txt"
    vectors = " ".join(f"abs(i(vd_{tag}))" for _, _, tag in saves)
    deck = f"""gm/ID sweeps
{models(corner)}
vdd vdd 0 {vdd}
vg g 0 0
bgp gp 0 v={{vdd}}-v(g)
{chr(10).join(devices)}
.control
dc vg 0 {vdd} 0.02
wrdata {data.name} {vectors}
.endc
.end
"""
    run(deck, folder, "gmid")
    table = [[float(word) for word in line.split()] for line in data.read_text().split("\n") if line.strip()]
    rows = []
    for column, (device, length, _) in enumerate(saves):
        vgs = [row[0] for row in table]
        current = [row[2 * column + 1] for row in table]
        for index in range(1, len(table) - 1):
            gm = (current[index + 1] - current[index - 1]) / (vgs[index + 1] - vgs[index - 1])
            if current[index] > 1e-9:
                rows.append([device, length, round(vgs[index], 4), current[index] / WIDTH, gm / current[index]])
    with open(folder / f"gmid_{corner}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "l_um", "vgs_v", "id_per_um_a", "gm_over_id"])
        writer.writerows(rows)


def delays(corner, folder):
    vdd = CORNERS[corner][3]
    lines, measures, cases = [], [], []
    for cell in DELAY_CELLS:
        for load in LOADS_FF:
            tag = f"{cell}_{load}"
            lines.append(f"x_{tag} in 0 0 vdd vdd out_{tag} sky130_fd_sc_hd__{cell}")
            lines.append(f"c_{tag} out_{tag} 0 {load}f")
            for edge, number in (("first", 1), ("second", 2)):
                measures.append(f"meas tran {edge}_{tag} when v(out_{tag})={{vdd/2}} cross={number}")
            cases.append((cell, load, tag))
    deck = f"""kit cell delays
{models(corner)}
.include {CELLS}
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 1n 0.1n 0.1n 10n 20n)
{chr(10).join(lines)}
.control
tran 5p 21n
{chr(10).join(measures)}
.endc
.end
"""
    text = run(deck, folder, "delay")
    found = {}
    for line in text.split("\n"):
        if match := re.match(r"^(\w+)\s*=\s*(\S+)", line):
            found[match[1]] = float(match[2])
    rows = []
    for cell, load, tag in cases:
        first, second = found.get(f"first_{tag}"), found.get(f"second_{tag}")
        if first is None or second is None:
            raise RuntimeError(f"delay of {tag} was not measured")
        # input edges cross mid-supply at 1.05 ns and 11.05 ns
        rows.append([cell, load, round((first - 1.05e-9) * 1e9, 4), round((second - 11.05e-9) * 1e9, 4)])
    with open(folder / f"delay_{corner}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "load_ff", "rising_input_ns", "falling_input_ns"])
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    options = parser.parse_args()
    for corner in options.corners:
        folder = Path(options.out, corner)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(INIT)
        gm_id(corner, folder)
        delays(corner, folder)
        print(f"tables: {corner} written to {folder}")


if __name__ == "__main__":
    sys.exit(main())
