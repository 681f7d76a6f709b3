#-------------------------------------------------------------------------------
# convergence.py  Level changes between two step limits
#-------------------------------------------------------------------------------

import re

from measure import linearity, ngspice_log

LEVEL = re.compile(r"^(pre|cal)_p(\d+)$")
TRIM = re.compile(r"^trim_([pn])(\d)_(\d)$")


def levels(values):
    """Differential levels of both blocks, keyed by (block, code)."""
    found = {}
    for name in values:
        if match := LEVEL.match(name):
            block, code = match[1], int(match[2])
            plus, minus = ngspice_log.need(values, f"{block}_p{code}", f"{block}_m{code}")
            found[(block, code)] = plus - minus
    if not found:
        raise ngspice_log.LogError("the log holds no levels")
    return found


def trims(values, vdd):
    """Trim codes at the end of the run, as {'p9': code}."""
    codes = {}
    for name, volts in values.items():
        if match := TRIM.match(name):
            ngspice_log.need(values, name)
            key = f"{match[1]}{match[2]}"
            codes[key] = codes.get(key, 0) | (volts > vdd / 2) << int(match[3])
    if len(codes) != 6:
        raise ngspice_log.LogError("the log does not hold all six trim codes")
    return codes


def compare(normal, fine, vdd):
    """Level changes in LSB of the finer run, and the blocks they cover.

    The calibrated block counts only where both runs chose the same trims,
    because a trim decision that flips with the step limit moves every level.
    """
    normal_levels, fine_levels = levels(normal), levels(fine)
    if normal_levels.keys() != fine_levels.keys():
        raise ngspice_log.LogError("the two runs measured different levels")
    step = linearity.lsb({code: volts for (block, code), volts in fine_levels.items() if block == "cal"})
    same_trims = trims(normal, vdd) == trims(fine, vdd)
    compared = {"pre", "cal"} if same_trims else {"pre"}
    changes = {key: (normal_levels[key] - fine_levels[key]) / step for key in sorted(normal_levels)}
    largest = linearity.worst(change for key, change in changes.items() if key[0] in compared)
    return changes, largest, compared
