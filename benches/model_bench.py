#-------------------------------------------------------------------------------
# model_bench.py  Block simulations, model parameters and model figures
#-------------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches.post_noise import NoiseError, comparator_estimate, core_estimate, decision_estimate
from measure import linearity, ngspice_log, spectrum

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "model" / "run_model.vvp"
NOISE_DECK = ROOT / "benches" / "noise.sp"
COMPARATOR_NOISE_DECK = ROOT / "benches" / "comparator_noise.sp"

CALIBRATION_LSB_V = 0.488e-3

# The kit's MIM mismatch is 0.47 % over the square root of the area in um2,
# and a unit is drawn 2 um by 2 um.
UNIT_SIGMA = 0.0047 / math.sqrt(2.0 * 2.0)

GROUPS = ["t", "0", "1", "2", "3", "4", "5", "6", "7", "8a", "8b", "9a", "9b"]
TRIMS = [f"r{bit}_{index}" for bit in (7, 8, 9) for index in range(4)]
PORTS = [f"{half}_{name}" for half in ("bp", "bn") for name in GROUPS + TRIMS]

TONE_POINTS, TONE_BIN = 4096, 491
TONE_SEEDS = (1, 2, 3)

OTA_LIMIT, OTA_STEP = 3e-3, 0.05e-3
BUFFER_SWEEP = (0.70, 1.40, 0.01)
COMPARATOR_STEPS = np.arange(-155e-6, 156e-6, 10e-6)
WARM_PERIODS = 1

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


SUPPLIES = [
    "*------------------------------------------------------------------------------",
    "* Supplies, references, bias",
    "*------------------------------------------------------------------------------",
    "vdd vdd 0 {vdd}",
    "vrefp refp_source 0 {vrefp}",
    "rrefp refp_source refp 1",
    "crefp refp 0 100n",
    "vrefn refn_source 0 {vrefn}",
    "rrefn refn_source refn 1",
    "crefn refn 0 100n",
    "vbias_supply bias_supply 0 {vdd}",
    "ibias bias_supply ibias 10u",
    "dclamp ibias bias_supply clamp",
    ".model clamp d(is=1e-14)",
    "xbias vdd 0 ibias refp refn vcm vbn vbp vcasn vcasp bias",
]


class BenchError(RuntimeError):
    pass


#-------------------------------------------------------------------------------
# Decks
#-------------------------------------------------------------------------------
def bench_deck(path, header, netlist):
    """A signoff bench's deck as it stands, with the corner's models and cells."""
    lines = path.read_text().splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def blocks_deck(folder, header, netlist):
    ports = " ".join(f"m_{port}" for port in PORTS)

    lines = [
        "model blocks  Array, OTA, buffer and comparator of the model",
        f".include {header}",
        f".include {netlist}",
        "",
        *SUPPLIES,
        "",
        "*------------------------------------------------------------------------------",
        "* Array couplings",
        "*------------------------------------------------------------------------------",
        "* Each top plate is driven in turn with every bottom plate held.",
        "vtop_p m_topp 0 dc 0 ac 0",
        "vtop_n m_topn 0 dc 0 ac 0",
    ]
    lines += [f"vport_{port} m_{port} 0 dc 0 ac 0" for port in PORTS]
    lines += [f"xcaps m_topp m_topn {ports} 0 capdac", ""]
    lines += [
        "*------------------------------------------------------------------------------",
        "* OTA open loop, inputs at the top-plate level",
        "*------------------------------------------------------------------------------",
        "vid vid 0 dc 0",
        "binp ota_inp 0 v={(vrefp+vrefn)/2}+v(vid)/2",
        "binm ota_inm 0 v={(vrefp+vrefn)/2}-v(vid)/2",
        "xota vdd 0 ota_inp ota_inm otap otam vcm vbn vbp vcasn vcasp ota",
        "",
        "*------------------------------------------------------------------------------",
        "* Buffer with CLKd2 closed, the other input mirrored about the common mode",
        "*------------------------------------------------------------------------------",
        "vbin buf_inp 0 dc {(vrefp+vrefn)/2}",
        "bbin buf_inm 0 v={vrefp+vrefn}-v(buf_inp)",
        "xbuffer vdd 0 buf_inp buf_inm buf_outp buf_outm vcm vbn vdd 0 buffer",
        "cbuf_p buf_outp 0 2p",
        "cbuf_m buf_outm 0 2p",
        "",
        ".control",
        "set noaskquit",
    ]
    omega = "(2*pi*1e6)"
    for top, source, other in ((0, "vtop_p", "vtop_n"), (1, "vtop_n", "vtop_p")):
        lines += [f"alter {source} acmag=1", "ac lin 1 1meg 1meg",
                  f"let c_total_{top} = -imag(i({source}))/{omega}",
                  f"let c_other_{top} = imag(i({other}))/{omega}",
                  f"print c_total_{top}", f"print c_other_{top}"]
        for index, port in enumerate(PORTS):
            lines += [f"let c_{top}_{index} = imag(i(vport_{port}))/{omega}", f"print c_{top}_{index}"]
        lines.append(f"alter {source} acmag=0")

    # Both OTA sweeps start at balance, where the open-loop point is found
    # easily, and walk out to either rail.
    lines += [
        f"dc vid 0 {OTA_LIMIT} {OTA_STEP}",
        f"wrdata {folder}/ota_up.txt v(otap)-v(otam) v(otap)+v(otam)",
        f"dc vid 0 {-OTA_LIMIT} {-OTA_STEP}",
        f"wrdata {folder}/ota_down.txt v(otap)-v(otam) v(otap)+v(otam)",
        f"dc vbin {BUFFER_SWEEP[0]} {BUFFER_SWEEP[1]} {BUFFER_SWEEP[2]}",
        f"wrdata {folder}/buffer_dc.txt v(buf_outp)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# The model's comparator offset and sense come from a staircase on the
# comparator without mismatch, so that offset is near zero. The residual
# offset under mismatch is the offset bench's row.
def comparator_deck(header, netlist):
    periods = WARM_PERIODS + len(COMPARATOR_STEPS)
    steps = ["0 0"]
    for index, step in enumerate(COMPARATOR_STEPS):
        start = (WARM_PERIODS + index) * 100
        steps.append(f"{start + 1}n {steps[-1].split()[-1]} {start + 2}n {step:.6e}")
    lines = [
        "model comparator  Residual offset of the calibration comparator",
        f".include {header}",
        f".include {netlist}",
        "",
        *SUPPLIES,
        "",
        "*------------------------------------------------------------------------------",
        "* Comparator offset",
        "*------------------------------------------------------------------------------",
        "* One input step a period, at the start of the sample phase, from the",
        "* OTA output level. Bench clock low for the sample phase, 50 Ohm, 0.5 ns edges.",
        "vclk clk_source 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)",
        "rclk clk_source clk 50",
        "xclock vdd 0 clk ph1 ph1b ph1e ph1eb ph1s ph1sb ph2 ph2b clkd2 clkd2b strobe strobeb clockgen",
        "vdiff diff 0 pwl(" + " ".join(steps) + ")",
        "bcmp_p cmp_inp_source 0 v={(vrefp+vrefn)/2}+v(diff)/2",
        "bcmp_m cmp_inm_source 0 v={(vrefp+vrefn)/2}-v(diff)/2",
        "rcmp_p cmp_inp_source cmp_inp 1k",
        "rcmp_m cmp_inm_source cmp_inm 1k",
        "xcomp vdd 0 cmp_inp cmp_inm vcm vbn ph1 ph1b ph2 ph2b strobe strobeb vdd cmp comparator",
        "",
        ".option method=gear",
        f".tran 1n {periods * 100 + 50}n 0 5n",
    ]
    # Each decision is read in the middle of the next period
    for index in range(len(COMPARATOR_STEPS)):
        at = (WARM_PERIODS + index + 1) * 100 + 40
        lines += [f".meas tran decision_{index} find v(cmp) at={at}n"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run_spice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode}), see {log.name}")
    for line in log.read_text(errors="replace").splitlines():
        if line.lower().startswith("error") or "Timestep too small" in line or "aborted" in line:
            raise BenchError(f"{log.name}: {line.strip()}")
    return ngspice_log.read(log)[0]


def read_columns(path, columns):
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[0] < 3 or table.shape[1] < 2 * columns:
        raise BenchError(f"{path.name} has {table.shape} values, not {columns} curves")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path.name} holds a value that is not a number")
    return table


#-------------------------------------------------------------------------------
# Parameters
#-------------------------------------------------------------------------------
def array_parameters(values):
    caps = np.zeros((2, len(PORTS)))
    for top in range(2):
        for index in range(len(PORTS)):
            (caps[top, index],) = ngspice_log.need(values, f"c_{top}_{index}")
    totals = ngspice_log.need(values, "c_total_0", "c_total_1")
    others = ngspice_log.need(values, "c_other_0", "c_other_1")
    # Couplings that the extraction leaves out come back as rounding noise
    if min(totals) <= 0 or min(others) < -1e-18 or caps.min() < -1e-18:
        raise BenchError("a top-plate capacitance came out negative, so a current sign is wrong")
    caps = np.clip(caps, 0.0, None)
    tops = max(0.0, 0.5 * (others[0] + others[1]))
    grounds = [totals[top] - caps[top].sum() - tops for top in range(2)]
    if min(grounds) < 0:
        raise BenchError("the top plates' own capacitance is smaller than their couplings")
    unit = 0.5 * (caps[0, PORTS.index("bp_9a")] + caps[1, PORTS.index("bn_9a")]) / 255
    return caps, tops, grounds, unit


def ota_parameters(up, down):
    table = np.vstack([down[::-1], up[1:]])
    vid, vod, vsum = table[:, 0], table[:, 1], table[:, 3]
    if not (vod.min() < 0 < vod.max()) or np.any(np.diff(vod) <= 0):
        raise BenchError("the OTA's DC curve does not cross zero monotonically")
    offset = float(np.interp(0.0, vod, vid))
    cm = float(np.interp(offset, vid, vsum)) / 2
    gain = np.gradient(vod, vid)
    keep = np.abs(vod) <= 0.6
    return offset, cm, vod[keep], gain[keep]


def comparator_offset(values):
    """Residual offset and sense of the comparator from the staircase."""
    decisions = np.array([ngspice_log.need(values, f"decision_{index}")[0] for index in range(len(COMPARATOR_STEPS))])
    high = decisions > float(os.environ["SIGNOFF_VDD"]) / 2
    flips = np.flatnonzero(np.diff(high.astype(int)))
    if len(flips) != 1:
        raise BenchError(f"the comparator's decisions over the staircase do not change exactly once: {high.astype(int)}")
    threshold = 0.5 * (COMPARATOR_STEPS[flips[0]] + COMPARATOR_STEPS[flips[0] + 1])
    polarity = 1 if high[-1] else -1
    return -threshold, polarity


def write_parameters(path, blocks, comparator):
    offset_v, polarity = comparator
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    caps, tops, grounds, unit = array_parameters(blocks)
    offset, cm, vod, gain = ota_parameters(read_columns(path.parent / "ota_up.txt", 2), read_columns(path.parent / "ota_down.txt", 2))
    buffer = read_columns(path.parent / "buffer_dc.txt", 1)

    # The decision noise is the whole estimate: the comparator's own part,
    # the OTA's and the array's kT/C
    core = core_estimate(path.parent, kelvin, blocks)
    comparator = comparator_estimate(path.parent, blocks)
    decision = decision_estimate(path.parent, core, comparator)
    noise = {"out_noise": core["out_noise_uv"] * 1e-6,
             "cmp_noise": decision["decision_noise_uv"] * 1e-6}

    lines = [f"# Model parameters at {os.environ['SIGNOFF_CORNER']}, written by benches/model_bench.py",
             f"vrefp {float(os.environ['SIGNOFF_VREFP']):.9g}",
             f"vrefn {float(os.environ['SIGNOFF_VREFN']):.9g}",
             f"unit_cap {unit:.9g}",
             f"unit_sigma {UNIT_SIGMA:.9g}",
             f"cap_tops {tops:.9g}",
             f"ota_offset {offset:.9g}",
             f"ota_cm {cm:.9g}",
             f"cmp_offset {offset_v:.9g}",
             f"cmp_polarity {polarity}",
             f"cmp_noise {noise['cmp_noise']:.9g}",
             f"out_noise {noise['out_noise']:.9g}"]
    lines += [f"cap_ground {top} {grounds[top]:.9g}" for top in range(2)]
    lines += [f"cap {top} {index} {caps[top, index]:.9g}" for top in range(2) for index in range(len(PORTS))]
    lines += [f"ota_gain {x:.9g} {y:.9g}" for x, y in zip(vod, gain)]
    lines += [f"buffer {x:.9g} {y:.9g}" for x, y in buffer[:, :2]]
    path.write_text("\n".join(lines) + "\n")

    gain_db = 20 * math.log10(float(np.interp(0.0, vod, gain)))
    return {"ota_gain_db": gain_db, "ota_offset_uv": offset * 1e6, "cmp_offset_uv": offset_v * 1e6,
            "cmp_offset_abs_uv": abs(offset_v) * 1e6, "cmp_polarity": polarity,
            "decision_noise_uv": noise["cmp_noise"] * 1e6, "out_noise_uv": noise["out_noise"] * 1e6,
            "comparator_noise_uv": comparator["comparator_noise_uv"], "core_flip_uv": core["core_flip_uv"],
            "ota_array_noise_uv": decision["ota_array_noise_uv"], "ktc_uv": core["ktc_uv"],
            "unit_ff": unit * 1e15, "top_ground_pf": max(grounds) * 1e12}


#-------------------------------------------------------------------------------
# Model runs
#-------------------------------------------------------------------------------
def run_model(folder, parameters, *arguments):
    folder.mkdir(exist_ok=True)
    command = ["vvp", "-n", str(MODEL), f"+params={parameters}", f"+out={folder}", *arguments]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"the model failed in {folder.name}: {(result.stdout + result.stderr).strip()[-300:]}")


def read_calibration(folder):
    values = {}
    for line in (folder / "calibration.txt").read_text().splitlines():
        name, number = line.split()
        values[name] = int(number)
    return values


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    if not MODEL.exists():
        raise BenchError(f"{MODEL.relative_to(ROOT)} is not built (make model-sim)")
    (folder / ".spiceinit").write_text(SPICEINIT)

    blocks = run_spice(folder, "blocks", blocks_deck(folder, header, netlist))
    blocks.update(run_spice(folder, "comparator", comparator_deck(header, netlist)))
    blocks.update(run_spice(folder, "noise", bench_deck(NOISE_DECK, header, netlist)))
    blocks.update(run_spice(folder, "comparator_noise", bench_deck(COMPARATOR_NOISE_DECK, header, netlist)))
    parameters = folder / "params.txt"
    figures = write_parameters(parameters, blocks, comparator_offset(blocks))

    # Nominal array without noise, as the transistor run has it
    nominal = folder / "nominal"
    run_model(nominal, parameters, "+points=0")
    before = linearity.read_levels(nominal / "levels_pre.txt")
    after = linearity.read_levels(nominal / "levels_cal.txt")
    dnl_before, dnl_after = linearity.msb_dnl(before), linearity.msb_dnl(after)
    figures.update({
        "midcode_step_lsb": dnl_after[512],
        "dnl_cal_lsb": max(abs(value) for value in dnl_after.values()),
        "dnl_precal_lsb": max(abs(value) for value in dnl_before.values()),
        "code_error_lsb": max(abs(value) for value in linearity.code_error(after).values()),
        "full_scale_vpp": after[1023] - after[0],
    })
    for code in (128, 256, 512):
        figures[f"dnl_cal_{code}_lsb"] = dnl_after[code]
        figures[f"dnl_precal_{code}_lsb"] = dnl_before[code]
    figures.update(read_calibration(nominal))

    # Tone with unit mismatch and noise, worst of the fixed seeds
    # The first seed also records the full ramp, for the datasheet's curves
    sfdr, sndr = [], []
    for seed in TONE_SEEDS:
        run = folder / f"tone_{seed}"
        ramp = ["+ramp"] if seed == TONE_SEEDS[0] else []
        run_model(run, parameters, f"+mismatch_seed={seed}", f"+noise_seed={seed}",
                  f"+points={TONE_POINTS}", f"+tone_bin={TONE_BIN}", *ramp)
        samples, tone_bin = spectrum.read_record(run / "tone.txt")
        result = spectrum.analyse(samples, tone_bin)
        sfdr.append(result["sfdr_db"])
        sndr.append(result["sndr_db"])
    figures.update({"sfdr_db": min(sfdr), "sndr_db": min(sndr), "tone_mhz": 10.0 * TONE_BIN / TONE_POINTS})

    levels = linearity.read_levels(folder / f"tone_{TONE_SEEDS[0]}" / "ramp.txt")
    dnl, inl = linearity.ramp_dnl_inl([levels[code] for code in range(linearity.CODES)])
    figures.update({"ramp_dnl_lsb": float(np.abs(dnl).max()), "ramp_inl_lsb": float(np.abs(inl).max())})

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, NoiseError, ngspice_log.LogError, linearity.LevelError, spectrum.SpectrumError,
            KeyError, ValueError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
