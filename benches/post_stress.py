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
DEVICE = re.compile(r"sky130_fd_pr__([np])fet_")
PAIRS = [("vgs", "gate to source", 1, 2), ("vgd", "gate to drain", 1, 0), ("vds", "drain to source", 0, 2),
         ("vgb", "gate to body", 1, 3)]
SUPPLY = "vdd"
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
    """Kit transistors below one instance, as (block, name, drain, gate, source, body, polarity)."""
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
            if len(nodes) != 4:
                fail(f"{path}.{name} has {len(nodes)} nodes, not drain, gate, source and body")
            terminals = tuple(net_name(net) for net in nodes)
            polarity = 1.0 if DEVICE.match(child)[1] == "n" else -1.0
            devices.append((body["file"].split(".")[0], f"{path}.{name}", *terminals, polarity))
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
    """Time, vectors and the columns of node voltages and source currents of a binary transient plot."""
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
    currents = {name[2:-1]: index for index, name in enumerate(names) if name.startswith("i(")}
    currents.update({name[:-7]: index for index, name in enumerate(names) if name.endswith("#branch")})
    return np.array(values[:, 0]), values, columns, currents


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
    time, values, columns, currents = read_raw(Path(os.environ["SIGNOFF_DIR"]) / "stress.raw")
    if time[-1] < 0.999 * stop_s:
        fail(f"the transient stopped at {time[-1]:.4g} s of {stop_s:.4g} s")
    if time[0] != 0.0 or SUPPLY not in currents:
        fail(f"stress.raw has no supply current of {SUPPLY} at time zero")

    # Terminal voltages, ground last
    nodes = sorted({node for device in devices for node in device[2:6] if node != "0"})
    missing = [node for node in nodes + ["vdd", "cmp", "xdut.otap", "xdut.otam"] if node not in columns]
    if missing:
        fail(f"stress.raw has no vector for {len(missing)} nodes, first {', '.join(missing[:5])}")
    position = {node: index for index, node in enumerate(nodes + ["0"])}
    terminals = np.array([[position[node] for node in device[2:6]] for device in devices])
    polarity = np.array([device[6] for device in devices])

    # Period 0 starts from the .ic values, so it is left out.
    window = time >= SKIPPED_S
    volts = np.asarray(values[:, [columns[node] for node in nodes]])[window]
    volts = np.hstack([volts, np.zeros((len(volts), 1))])
    drain, gate, source, body = (volts[:, terminals[:, index]] for index in range(4))

    # Gate to body counts only where the gate is not beyond its source or its
    # drain in the sense that turns the device on. Elsewhere the channel is
    # inverted or forming, and the oxide sees the channel, not the body.
    off = (polarity * (gate - source) <= 0.0) & (polarity * (gate - drain) <= 0.0)
    between = {"vgs": gate - source, "vgd": gate - drain, "vds": drain - source, "vgb": np.where(off, gate - body, 0.0)}
    largest = np.array([np.abs(between[key]).max(axis=0, initial=-1.0) for key, *_ in PAIRS]).T
    if not np.all(np.isfinite(largest)) or largest.min() < 0:
        fail("a terminal voltage is not finite, or no time point follows the skipped period")

    # Calibration decisions
    # OTA outputs 0.5 ns before the strobes of periods 5 to 7, and the
    # comparator output in the middle of the next period (see the deck).
    strobes = np.array([600e-9, 700e-9, 800e-9])
    residual = (np.interp(strobes - 0.5e-9, time, values[:, columns["xdut.otap"]])
                - np.interp(strobes - 0.5e-9, time, values[:, columns["xdut.otam"]]))
    decision = np.interp(strobes + 50e-9, time, values[:, columns["cmp"]])
    wrong = int(np.sum((decision > values[0, columns["vdd"]] / 2) != (residual > 0)))

    # Report
    figures = {"idd_op_ma": -1000.0 * float(values[0, currents[SUPPLY]])}
    figures.update({f"max_{key}_v": largest[:, index].max() for index, (key, *_) in enumerate(PAIRS)})
    figures["max_stress_v"] = largest.max()
    for block in BLOCKS:
        figures[f"{block}_stress_v"] = largest[[device[0] == block for device in devices]].max()
    figures["residual_mv"] = 1000.0 * np.abs(residual).max()
    figures["decisions_wrong"] = wrong
    for block in BLOCKS:
        inside = [index for index, device in enumerate(devices) if device[0] == block]
        worst, pair = np.unravel_index(largest[inside].argmax(), largest[inside].shape)
        print(f"* {block}: {len(inside)} devices, largest {devices[inside[worst]][1]} {PAIRS[pair][1]}, "
              f"{largest[inside].max():.6g} V")
    print("* residuals " + ", ".join(f"{1000.0 * value:.3f}" for value in residual) + " mV, decisions "
          + ", ".join(f"{value:.3f}" for value in decision) + " V")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
