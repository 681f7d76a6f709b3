#-------------------------------------------------------------------------------
# make_circuit_bench.py  Writes the shared body of the circuit benches
#-------------------------------------------------------------------------------

from pathlib import Path

PERIOD_NS = 100
STEP_NS = 2
MEASURED = [0, 1023, 127, 128, 255, 256, 511, 512]
WARMUP = 2
RELEASE_PERIOD = WARMUP
IDLE_CYCLES = 20
CALIBRATION_PERIODS = 94
TRIMS = [f"{half}{bit}_{index}" for half in "PN" for bit in (7, 8, 9) for index in range(4)]

# Calibration schedule of rtl/thadrz_ctrl.sv: the search starts after the
# idle cycles, and its four steps take 2, 2, 4 and 4 periods. The last step
# is a majority of three comparator decisions, which the logic captures on
# the rising CLK edges of its second to fourth periods.
SEARCH_START = RELEASE_PERIOD + IDLE_CYCLES
SEARCH_PERIODS = 12
LAST_STEP = 8
SEARCHES = [(bit, exchanged) for bit in (7, 8, 9) for exchanged in (0, 1)]

# Each measured code follows a full-scale code of the other sign. Codes 0
# and 1023 serve as each other's lead-in, so a block takes 14 periods.
BLOCK = [1023, 0, 1023, 127, 1023, 128, 1023, 255, 1023, 256, 1023, 511, 0, 512]
FIRST_BLOCK = RELEASE_PERIOD + IDLE_CYCLES - len(BLOCK)
SECOND_BLOCK = RELEASE_PERIOD + CALIBRATION_PERIODS
STOP = SECOND_BLOCK + len(BLOCK)


def sequence():
    """Codes by period.

    The first block ends with the logic's idle cycles after reset release,
    where the trims still sit at mid-code, and the second one follows
    calibration.
    """
    codes = [512] * FIRST_BLOCK + BLOCK + [512] * (SECOND_BLOCK - FIRST_BLOCK - len(BLOCK)) + BLOCK
    assert len(codes) == STOP
    return codes


def measured_periods(first):
    """Period of each measured code in a block that starts at period first."""
    periods = {}
    for offset, (lead, code) in enumerate(zip(BLOCK, BLOCK[1:]), start=1):
        if code in MEASURED and lead == (0 if code >= 512 else 1023):
            periods.setdefault(code, first + offset)
    assert sorted(periods) == sorted(MEASURED)
    return periods


def data_sources(codes):
    lines = []
    for bit in range(9, -1, -1):
        points = ["0", f"{{vdd*{(codes[0] >> bit) & 1}}}"]
        for period in range(1, len(codes)):
            old, new = (codes[period - 1] >> bit) & 1, (codes[period] >> bit) & 1
            if old != new:
                # Changed on the rising CLK edge half a period before capture
                edge = period * PERIOD_NS - PERIOD_NS // 2
                points += [f"{edge}n", f"{{vdd*{old}}}", f"{edge + 0.5}n", f"{{vdd*{new}}}"]
        lines.append(f"vd{bit} drive_d{bit} 0 pwl({' '.join(points)})")
        lines.append(f"rd{bit} drive_d{bit} d{bit} 50")
    return lines


def conversion_measures(codes):
    lines = []
    for block, first in (("pre", FIRST_BLOCK), ("cal", SECOND_BLOCK)):
        for code, period in measured_periods(first).items():
            assert codes[period] == code
            before = f"at={(period + 1) * PERIOD_NS - 0.5}n"
            lines.append(f".meas tran {block}_p{code} find v(outp) {before}")
            lines.append(f".meas tran {block}_m{code} find v(outn) {before}")
            if block == "cal":
                clkd2 = f"when v(xdut.xcore.clkd2)='0.05*vdd' rise=1 td={period * PERIOD_NS + 55}n"
                for side, node in (("p", "otap"), ("m", "otam")):
                    lines.append(f".meas tran ota_{side}{code} find v(xdut.xcore.{node}) {clkd2}")
                    lines.append(f".meas tran ota_fall_{side}{code} find v(xdut.xcore.{node}) {before}")
    return lines


def search_measures():
    """Trial code and votes of the last step of every calibration search."""
    lines = []
    for search, (bit, exchanged) in enumerate(SEARCHES):
        last = SEARCH_START + search * SEARCH_PERIODS + LAST_STEP
        name = f"search_{bit}_{exchanged}"
        for index in range(4):
            lines.append(f".meas tran {name}_trial_{index} find v(xdut.rp{bit}_{index}) at={(last + 1) * PERIOD_NS + 30}n")
        for vote in range(3):
            rising = (last + 1 + vote) * PERIOD_NS + PERIOD_NS // 2
            lines.append(f".meas tran {name}_vote_{vote} find v(xdut.cmp) at={rising - 1}n")
    return lines


def main():
    codes = sequence()
    stop = STOP * PERIOD_NS
    window = (f"from={SECOND_BLOCK * PERIOD_NS}n", f"to={stop}n")
    out = [
        "*------------------------------------------------------------------------------",
        "* circuit_common.spi  Whole-circuit stimulus and measures (generated)",
        "*------------------------------------------------------------------------------",
        "* Written by benches/make_circuit_bench.py; edit that script, not this file.",
        "",
        ".include ../circuit/thadrz.spice",
        "",
        "* Supplies and references",
        "vdd vdd 0 {vdd}",
        "vrefp refp_source 0 {vrefp}",
        "rrefp refp_source refp 1",
        "crefp refp 0 100n",
        "vrefn refn_source 0 {vrefn}",
        "rrefn refn_source refn 1",
        "crefn refn 0 100n",
        "",
        "* Bias current, clamped to the supply as a real source would be",
        "vbias_supply bias_supply 0 {vdd}",
        "ibias bias_supply ibias 10u",
        "dclamp ibias bias_supply clamp",
        ".model clamp d(is=1e-14)",
        "",
        "* Clock, low half first, from 50 ohm",
        f"vclk clk_source 0 pulse(0 {{vdd}} {PERIOD_NS // 2}n 0.5n 0.5n {PERIOD_NS // 2 - 0.5}n {PERIOD_NS}n)",
        "rclk clk_source clk 50",
        "",
        "* Reset released on a rising CLK edge",
        f"vrst rst_source 0 pwl(0 0 {RELEASE_PERIOD * PERIOD_NS + PERIOD_NS // 2}n 0 {RELEASE_PERIOD * PERIOD_NS + PERIOD_NS // 2 + 0.5}n {{vdd}})",
        "rrst rst_source rst_n 50",
        "",
        "* Codes",
        *data_sources(codes),
        "",
        "xdut vdd 0 refp refn ibias clk rst_n d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 outp outn cal_done thadrz",
        "cloadp outp 0 2p",
        "cloadn outn 0 2p",
        "ccal cal_done 0 10f",
        "",
        "* Saved vectors",
        ".save v(outp) v(outn) v(rst_n) v(cal_done) v(xdut.xcore.clkd2) v(xdut.cmp)",
        ".save v(xdut.xcore.otap) v(xdut.xcore.otam) i(vdd) i(vbias_supply) i(vrefp) i(vrefn)",
        ".save " + " ".join(f"v(xdut.r{name.lower()})" for name in TRIMS[:12]),
        ".save " + " ".join(f"v(xdut.r{name.lower()})" for name in TRIMS[12:]),
        "",
        "* The trapezoidal rule with a 2 ns step limit and vntol of 10 uV took",
        "* about half the CPU time of Gear at 1 ns, and its levels lay within",
        "* 0.07 LSB of Gear at 0.25 ns. ngspice lowers TRTOL to 1 for XSPICE",
        "* devices; xtrtol keeps the default.",
        "* Gmin and source stepping are skipped. Newton iteration fails on the",
        "* whole core, and the true gmin stepping that follows can return a point",
        "* that is no solution (cell outputs near mid-supply, up to 1 A from VDD),",
        "* so the operating point comes from ngspice's transient start instead.",
        ".option klu bypass=1 method=trap xtrtol=7 vntol=1e-5 abstol=1e-10 gminsteps=0 srcsteps=0",
        f".tran {STEP_NS}n {stop}n",
        "",
        "* Supply current at the operating point, about 1 mA on the true one",
        ".meas tran idd_op_ma find par('-i(vdd)*1000') at=0",
        "",
        "* Calibration time",
        ".meas tran t_release when v(rst_n)=vdd/2 rise=1",
        ".meas tran t_done when v(cal_done)=vdd/2 rise=1",
        f".meas tran cal_cycles param='(t_done-t_release)/{PERIOD_NS}n'",
        "",
        "* Levels 0.5 ns before CLK falls and starts the falling CLKd2 edge; the",
        "* clock edge itself moves the outputs by up to 2 mV before CLKd2 falls.",
        "* The OTA outputs are read as on the settle bench, where CLKd2 leaves",
        "* 5 % of VDD. The 2 ns trapezoidal steps leave up to about 1 LSB of",
        "* ripple on them, so their figure is printed only.",
        *conversion_measures(codes),
        "",
        "* Supply and reference currents after calibration. Each reference's",
        "* current is split into what its source delivers and what it absorbs.",
        f".meas tran i_vdd avg i(vdd) {' '.join(window)}",
        f".meas tran i_bias avg i(vbias_supply) {' '.join(window)}",
        *(f".meas tran i_{source}_{part} avg par('max({sign}i({source}),0)') {' '.join(window)}"
          for source in ("vrefp", "vrefn") for part, sign in (("delivered", "-"), ("absorbed", ""))),
        "",
        "* Trim codes at the end",
        *(f".meas tran trim_{name.lower()} find v(xdut.r{name.lower()}) at={stop - 10}n" for name in TRIMS),
        "",
        "* Last step of each calibration search: the trial code on the P half's",
        "* trims, and the comparator output 1 ns before each rising CLK edge",
        "* at which the logic takes a vote",
        *search_measures(),
    ]
    Path(__file__).with_name("circuit_common.spi").write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
