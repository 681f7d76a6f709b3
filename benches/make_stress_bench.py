#-------------------------------------------------------------------------------
# make_stress_bench.py  Writes the terminal-voltage measures of the stress bench
#-------------------------------------------------------------------------------

import argparse
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "stress.sp"
SKIPPED_NS = 100

# Blocks with a node beyond the rails: the boosted flip gate lines, and the
# comparator's preamplifier outputs, which PH2 kicks about 70 mV above VDD
# at ff_cold while the tail is off.
BLOCKS = ["switches", "comparator"]
DEVICE = re.compile(r"sky130_fd_pr__[np]fet_")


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


def deck_instance(name):
    for line in logical_lines(DECK.read_text()):
        words = line.split()
        if words[0] == name:
            return words
    raise SystemExit(f"{DECK.name} has no instance {name}")


def flatten(subcircuits, words, path, nets, files):
    """Kit transistors below one instance, as (block, name, drain, gate, source)."""
    model = words[-1]
    body = subcircuits[model]
    if len(words) - 2 != len(body["ports"]):
        raise SystemExit(f"{path}: {len(words) - 2} nodes for the {len(body['ports'])} ports of {model}")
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


def voltage(net):
    return "0" if net == "0" else f"v({net})"


def measures(devices, stop_ns):
    pairs = (("gs", "gate to source", 2, 3), ("gd", "gate to drain", 2, 1), ("ds", "drain to source", 1, 3))
    nets = sorted({net for device in devices for net in device[2:] if net != "0"})
    blocks = sorted({device[0] for device in devices})
    out = [
        "*------------------------------------------------------------------------------",
        "* stress_measures.spi  Terminal voltages of the stressed devices (generated)",
        "*------------------------------------------------------------------------------",
        "* Written by benches/make_stress_bench.py from the netlists; edit that",
        "* script, not this file.",
        "",
    ]
    for start in range(0, len(nets), 6):
        out.append(".save " + " ".join(f"v({net})" for net in nets[start:start + 6]))
    out += [
        "",
        ".control",
        "set noaskquit",
        "run",
        "",
        "* The transient must reach its end",
        "let tend = time[length(time) - 1]",
        f"if tend < {stop_ns * 0.999:g}e-9",
        "  echo \"Error: transient stopped at $&tend s\"",
        "  quit 1",
        "end",
        f"let window = time ge {SKIPPED_NS}e-9",
        "",
        "* Every value starts at -1, which stays if its vector is missing",
        "let failed = 0",
        "let max_gs = 0",
        "let max_gd = 0",
        "let max_ds = 0",
        "let worst = 0",
        "set worst_device = none",
        *(f"let max_{block} = 0" for block in blocks),
        "echo \"* device, largest |vgs| |vgd| |vds| (V)\"",
    ]
    for block, name, *terminals in devices:
        out.append("")
        for key, words, first, second in pairs:
            a, b = terminals[first - 1], terminals[second - 1]
            out.append(f"let {key} = -1")
            out.append(f"let {key} = vecmax(abs({voltage(a)} - {voltage(b)}) * window)")
        out.append("let failed = failed + (gs lt 0) + (gd lt 0) + (ds lt 0)")
        for key, words, first, second in pairs:
            out += [
                f"if {key} > max_{key}",
                f"  let max_{key} = {key}",
                "end",
                f"if {key} > max_{block}",
                f"  let max_{block} = {key}",
                "end",
                f"if {key} > worst",
                f"  let worst = {key}",
                f"  set worst_device = \"{name} {words}\"",
                "end",
            ]
        out.append(f"echo \"* {name} $&gs $&gd $&ds\"")
    out += [
        "",
        "* Figures only when every value was measured",
        "if failed > 0",
        "  echo \"Error: $&failed terminal voltages were not measured\"",
        "  quit 1",
        "end",
        f"echo \"* {len(devices)} devices, largest: $worst_device, $&worst V\"",
        "echo \"max_vgs_v = $&max_gs\"",
        "echo \"max_vgd_v = $&max_gd\"",
        "echo \"max_vds_v = $&max_ds\"",
        "echo \"max_stress_v = $&worst\"",
        *(f"echo \"{block}_stress_v = $&max_{block}\"" for block in blocks),
        ".endc",
    ]
    return out


def main():
    parser = argparse.ArgumentParser(description="Writes the measures of benches/stress.sp")
    parser.add_argument("--blocks", nargs="+", default=BLOCKS, help="block files whose transistors are measured")
    parser.add_argument("--out", type=Path, default=DECK.with_name("stress_measures.spi"))
    arguments = parser.parse_args()

    subcircuits = read_subcircuits(sorted((ROOT / "circuit").glob("*.spice")))
    files = {f"{block}.spice" for block in arguments.blocks}
    devices = flatten(subcircuits, deck_instance("xdut"), "xdut", {}, files)
    stop = next(line.split()[2] for line in logical_lines(DECK.read_text()) if line.startswith(".tran"))
    stop_ns = float(stop.rstrip("n"))
    arguments.out.write_text("\n".join(measures(devices, stop_ns)) + "\n")
    print(f"{arguments.out.name}: {len(devices)} devices")


if __name__ == "__main__":
    main()
