#-------------------------------------------------------------------------------
# ngspice_log.py  Reads measured values from an ngspice log
#-------------------------------------------------------------------------------

import math
import re

VALUE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf)\b", re.I)
CPU = re.compile(r"^Total analysis time \(seconds\) =\s*([\d.eE+-]+)")


class LogError(ValueError):
    pass


def read(path):
    """Every 'name = number' line of the log; the last one of a name wins."""
    values, seconds = {}, None
    with open(path, errors="replace") as handle:
        for line in handle:
            if match := VALUE.match(line.strip()):
                values[match[1].lower()] = float(match[2])
            elif match := CPU.match(line.strip()):
                seconds = float(match[1])
    return values, seconds


def need(values, *names):
    found = []
    for name in names:
        if name not in values:
            raise LogError(f"the log has no value for {name}")
        if not math.isfinite(values[name]):
            raise LogError(f"{name} is {values[name]}")
        found.append(values[name])
    return found
