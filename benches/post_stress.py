#-------------------------------------------------------------------------------
# post_stress.py  Largest terminal voltages of the switch and comparator devices
#-------------------------------------------------------------------------------

import os
import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "stress.sp"
SKIPPED_S = 100e-9

# Blocks with a node beyond the rails: the boosted flip gate lines, and the
# comparator's preamplifier outputs, which PH2 kicks about 70 mV above VDD
# at ff_cold while the tail is off.
BLOCKS = ["switches", "comparator"]
DEVICE = re.compile(r"sky130_fd_pr__[np]fet_")
PAIRS = [("vgs", "gate to source", 1, 2), ("vgd", "gate to drain", 1, 0), ("vds", "drain to source", 0, 2)]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def fail(message):
    raise SystemExit(f"post_stress: {message}")


#-------------------------------------------------------------------------------
# Netlists
#-------------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined and comments removed, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(paths):
    """Ports, instances and source file of every subcircuit in the files."""
    subcircuits = {}
    for path in paths:
        current = None
        for line in logical_lines(path.read_text()):
            words = line.split()
            if words[0] == ".subckt":
                current = {"ports": [word for word in words[2:] if "=" not in word], "instances": [], "file": path.name}
                subcircuits[words[1]] = current
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0].startswith("x"):
                current["instances"].append([word for word in words if "=" not in word])
    return subcircuits


def flatten(subcircuits, words, path, nets, files):
    """Kit transistors below one instance, as (block, name, drain, gate, source)."""
    model = words[-1]
    body = subcircuits[model]
    if len(words) - 2 != len(body["ports"]):
        fail(f"{path}: {len(words) - 2} nodes for the {len(body['ports'])} ports of {model}")
    local = dict(zip(body["ports"], [nets.get(net, net) for net in words[1:-1]]))

    def net_name(net):
        if net in local:
            return local[net]
        return "0" if net == "0" else f"{path}.{net}"

    devices = []
    for instance in body["instances"]:
        name, nodes, child = instance[0], instance[1:-1], instance[-1]
        if child in subcircuits:
            devices += flatten(subcircuits, instance, f"{path}.{name}", {net: net_name(net) for net in nodes}, files)
        elif DEVICE.match(child) and body["file"] in files:
            drain, gate, source = (net_name(net) for net in nodes[:3])
            devices.append((body["file"].split(".")[0], f"{path}.{name}", drain, gate, source))
    return devices


def spice_number(word):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?s?", word)
    if not match:
        fail(f"cannot read the number {word} in {DECK.name}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


#-------------------------------------------------------------------------------
# Raw file
#-------------------------------------------------------------------------------

def read_raw(path):
    """Time and node voltages of a binary transient plot, as ngspice writes it."""
    if not path.is_file():
        fail(f"{path} is missing")
    header, names = {}, []
    with path.open("rb") as handle:
        for raw in handle:
            line = raw.decode(errors="replace").rstrip("\r\n")
            if line == "Binary:":
                break
            if "variables" in header and line[:1].isspace():
                fields = line.split()
                names.append(fields[1].lower() if len(fields) > 2 and fields[0] == str(len(names)) else None)
            elif line:
                key, _, value = line.partition(":")
                header[key.strip().lower()] = value.strip()
        else:
            fail(f"{path.name} has no binary values")
        offset = handle.tell()

    if header.get("flags") != "real" or not header.get("plotname", "").startswith("Transient"):
        fail(f"{path.name} holds a {header.get('flags')} {header.get('plotname')} plot, not a real transient")
    count, points = int(header.get("no. variables", 0)), int(header.get("no. points", 0))
    if len(names) != count or None in names or names[:1] != ["time"] or points < 2:
        fail(f"{path.name} lists {len(names)} readable names of {count} variables over {points} points")

    size = path.stat().st_size - offset
    if size != points * count * 8:
        fail(f"{path.name} holds {size} bytes of values where {points} points need {points * count * 8}")
    values = np.memmap(path, dtype="<f8", mode="r", offset=offset, shape=(points, count))
    columns = {name[2:-1]: index for index, name in enumerate(names) if name.startswith("v(")}
    return np.array(values[:, 0]), values, columns


#-------------------------------------------------------------------------------
# Figures
#-------------------------------------------------------------------------------

def main():
    deck = logical_lines(DECK.read_text())
    dut = next((line.split() for line in deck if line.startswith("xdut ")), None)
    tran = next((line.split() for line in deck if line.startswith(".tran ")), None)
    if dut is None or tran is None or len(tran) < 3:
        fail(f"{DECK.name} has no instance xdut or no .tran line")
    stop_s = spice_number(tran[2])

    subcircuits = read_subcircuits(sorted((ROOT / "circuit").glob("*.spice")))
    devices = flatten(subcircuits, dut, "xdut", {}, {f"{block}.spice" for block in BLOCKS})
    for block in BLOCKS:
        if not any(device[0] == block for device in devices):
            fail(f"no device of {block} below xdut")

    if "SIGNOFF_DIR" not in os.environ:
        fail("SIGNOFF_DIR is not set")
    time, values, columns = read_raw(Path(os.environ["SIGNOFF_DIR"]) / "stress.raw")
    if time[-1] < 0.999 * stop_s:
        fail(f"the transient stopped at {time[-1]:.4g} s of {stop_s:.4g} s")

    # Terminal voltages, ground last
    nodes = sorted({node for device in devices for node in device[2:] if node != "0"})
    missing = [node for node in nodes if node not in columns]
    if missing:
        fail(f"stress.raw has no vector for {len(missing)} nodes, first {', '.join(missing[:5])}")
    position = {node: index for index, node in enumerate(nodes + ["0"])}
    terminals = np.array([[position[node] for node in device[2:]] for device in devices])

    # Period 0 starts from the .ic values, so it is left out.
    window = time >= SKIPPED_S
    volts = np.asarray(values[:, [columns[node] for node in nodes]])[window]
    volts = np.hstack([volts, np.zeros((len(volts), 1))])
    largest = np.array([np.abs(volts[:, terminals[:, first]] - volts[:, terminals[:, second]]).max(axis=0, initial=-1.0)
                        for _, _, first, second in PAIRS]).T
    if not np.all(np.isfinite(largest)) or largest.min() < 0:
        fail("a terminal voltage is not finite, or no time point follows the skipped period")

    # Report
    figures = {f"max_{key}_v": largest[:, index].max() for index, (key, *_) in enumerate(PAIRS)}
    figures["max_stress_v"] = largest.max()
    for block in BLOCKS:
        figures[f"{block}_stress_v"] = largest[[device[0] == block for device in devices]].max()
    worst, pair = np.unravel_index(largest.argmax(), largest.shape)
    print(f"* {len(devices)} devices, largest {devices[worst][1]} {PAIRS[pair][1]}, {largest.max():.6g} V")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
