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


def logic_level(values, name, vdd):
    """A saved logic line as 0 or 1, refused between the levels."""
    (volts,) = ngspice_log.need(values, name)
    if 0.2 * vdd < volts < 0.8 * vdd:
        raise ngspice_log.LogError(f"{name} sits at {volts:.3f} V, between levels")
    return int(volts > vdd / 2)


def trim_code(values, half, bit, vdd):
    return sum(logic_level(values, f"trim_{half}{bit}_{index}", vdd) << index for index in range(4))


def found_code(values, bit, exchanged, vdd):
    """Code that one calibration search ends on.

    The trims show the last step's trial code, whose lowest bit is set. The
    logic keeps it unless two of the three votes call the trimmed MSB
    heavy, and a high comparator output means heavy in the first search and
    light in the exchanged one.
    """
    name = f"search_{bit}_{exchanged}"
    trial = sum(logic_level(values, f"{name}_trial_{index}", vdd) << index for index in range(4))
    if trial % 2 == 0:
        raise ngspice_log.LogError(f"{name} shows trial code {trial}, not a last step")
    heavy = sum(logic_level(values, f"{name}_vote_{vote}", vdd) != exchanged for vote in range(3))
    return trial - 1 if heavy >= 2 else trial


def applied_codes(first, second):
    """P and N trim codes that the logic applies after both searches."""
    total = first + second + 1
    return min(total // 2 + total % 2, 15), total // 2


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

    ota_p0, ota_m0, ota_p1023, ota_m1023 = ngspice_log.need(values, "ota_p0", "ota_m0", "ota_p1023", "ota_m1023")
    ota_error = []
    for code in MEASURED:
        rise_p, rise_m, fall_p, fall_m = ngspice_log.need(
            values, f"ota_p{code}", f"ota_m{code}", f"ota_fall_p{code}", f"ota_fall_m{code}")
        ota_error.append(((rise_p - rise_m) - (fall_p - fall_m)) / step)

    # Power drawn from the supply rail. Each reference counts as the buffer
    # that an integrator would drive it with, fed from VDD: it draws VDD
    # times the current it delivers, and current it absorbs goes to ground
    # and earns no credit.
    i_vdd, i_bias = ngspice_log.need(values, "i_vdd", "i_bias")
    vrefp_delivered, vrefp_absorbed, vrefn_delivered, vrefn_absorbed = ngspice_log.need(
        values, "i_vrefp_delivered", "i_vrefp_absorbed", "i_vrefn_delivered", "i_vrefn_absorbed")
    supply_mw = -vdd * (i_vdd + i_bias) * 1e3
    vrefp_mw = vdd * vrefp_delivered * 1e3
    vrefn_mw = vdd * vrefn_delivered * 1e3

    figures = {
        "full_scale_vpp": after[1023] - after[0],
        "lsb_mv": step * 1e3,
        "code_error_lsb": max(abs(error) for error in errors.values()),
        "dnl_precal_lsb": max(abs(value) for value in dnl_before.values()),
        "dnl_cal_lsb": max(abs(value) for value in dnl_after.values()),
        "midcode_step_lsb": dnl_after[512],
        "ota_error_lsb": linearity.worst(ota_error),
        "supply_mw": supply_mw,
        "vrefp_mw": vrefp_mw,
        "vrefn_mw": vrefn_mw,
        "power_mw": supply_mw + vrefp_mw + vrefn_mw,
        "vrefp_delivered_ua": vrefp_delivered * 1e6,
        "vrefp_absorbed_ua": vrefp_absorbed * 1e6,
        "vrefn_delivered_ua": vrefn_delivered * 1e6,
        "vrefn_absorbed_ua": vrefn_absorbed * 1e6,
        "cpu_s": seconds,
    }
    for code in (128, 256, 512):
        figures[f"dnl_precal_{code}_lsb"] = dnl_before[code]
        figures[f"dnl_cal_{code}_lsb"] = dnl_after[code]
    for half in "pn":
        for bit in (7, 8, 9):
            figures[f"trim_{half}{bit}"] = trim_code(values, half, bit, vdd)

    # Offset seen by the calibration
    # The offsets of comparator and OTA enter the two searches of a bit with
    # opposite signs, so half the difference of their codes is the offset at
    # the differential OTA output, plus half of any difference between the
    # two halves' weights of the bit and the bits below it. A code step is a
    # quarter unit in one half, an eighth of the OTA's differential LSB,
    # which is read from this run's OTA levels at codes 0 and 1023.
    ota_lsb = ((ota_p1023 - ota_m1023) - (ota_p0 - ota_m0)) / 1023
    figures["cal_offset_resolution_uv"] = ota_lsb / 16 * 1e6
    for bit in (7, 8, 9):
        first, second = found_code(values, bit, 0, vdd), found_code(values, bit, 1, vdd)
        if applied_codes(first, second) != (figures[f"trim_p{bit}"], figures[f"trim_n{bit}"]):
            raise ngspice_log.LogError(
                f"bit {bit}: searches read as {first} and {second} do not give the applied trims")
        figures[f"cal_first_{bit}"] = first
        figures[f"cal_second_{bit}"] = second
        figures[f"cal_offset_{bit}_uv"] = (first - second) / 2 * ota_lsb / 8 * 1e6

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice_log.LogError, linearity.LevelError, KeyError) as error:
        print(f"post_circuit: {error}", file=sys.stderr)
        sys.exit(1)
