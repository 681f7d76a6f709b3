#-------------------------------------------------------------------------------
# post_circuit.py  Figures of the whole-circuit benches
#-------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from measure import linearity, ngspice_log

MEASURED = (0, 1023, 127, 128, 255, 256, 511, 512)


def levels(values, block):
    result = {}
    for code in MEASURED:
        plus, minus = ngspice_log.need(values, f"{block}_p{code}", f"{block}_m{code}")
        result[code] = plus - minus
    return result


def trim_code(values, half, bit, vdd):
    code = 0
    for index in range(4):
        (volts,) = ngspice_log.need(values, f"trim_{half}{bit}_{index}")
        if 0.2 * vdd < volts < 0.8 * vdd:
            raise ngspice_log.LogError(f"trim_{half}{bit}_{index} sits at {volts:.3f} V, between levels")
        code |= (volts > vdd / 2) << index
    return code


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vrefp, vrefn = float(os.environ["SIGNOFF_VREFP"]), float(os.environ["SIGNOFF_VREFN"])
    values, seconds = ngspice_log.read(folder / "run.log")
    if seconds is None:
        raise ngspice_log.LogError("the log has no analysis time")

    before, after = levels(values, "pre"), levels(values, "cal")
    step = linearity.lsb(after)
    dnl_before = linearity.msb_dnl(before)
    dnl_after = linearity.msb_dnl(after)
    errors = linearity.code_error(after)

    ota_error = []
    for code in MEASURED:
        rise_p, rise_m, fall_p, fall_m = ngspice_log.need(
            values, f"ota_p{code}", f"ota_m{code}", f"ota_fall_p{code}", f"ota_fall_m{code}")
        ota_error.append(((rise_p - rise_m) - (fall_p - fall_m)) / step)

    i_vdd, i_bias, i_vrefp, i_vrefn = ngspice_log.need(values, "i_vdd", "i_bias", "i_vrefp", "i_vrefn")
    supply_mw = -vdd * (i_vdd + i_bias) * 1e3
    reference_mw = -(vrefp * i_vrefp + vrefn * i_vrefn) * 1e3

    figures = {
        "full_scale_vpp": after[1023] - after[0],
        "lsb_mv": step * 1e3,
        "code_error_lsb": max(abs(error) for error in errors.values()),
        "dnl_precal_lsb": max(abs(value) for value in dnl_before.values()),
        "dnl_cal_lsb": max(abs(value) for value in dnl_after.values()),
        "midcode_step_lsb": dnl_after[512],
        "ota_error_lsb": linearity.worst(ota_error),
        "supply_mw": supply_mw,
        "reference_mw": reference_mw,
        "power_mw": supply_mw + reference_mw,
        "cpu_s": seconds,
    }
    for code in (128, 256, 512):
        figures[f"dnl_precal_{code}_lsb"] = dnl_before[code]
        figures[f"dnl_cal_{code}_lsb"] = dnl_after[code]
    for half in "pn":
        for bit in (7, 8, 9):
            figures[f"trim_{half}{bit}"] = trim_code(values, half, bit, vdd)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice_log.LogError, linearity.LevelError, KeyError) as error:
        print(f"post_circuit: {error}", file=sys.stderr)
        sys.exit(1)
