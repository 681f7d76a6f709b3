#-------------------------------------------------------------------------------
# linearity.py  DNL, INL and code error of measured DAC levels
#-------------------------------------------------------------------------------

import math
import re

import numpy as np

CODES = 1024
MSB_TRANSITIONS = (128, 256, 512)

LEVEL_LINE = re.compile(r"^\s*(\d+)\s+([-+0-9.eE]+|[-+]?(?:nan|inf))\s*$", re.I)


class LevelError(ValueError):
    pass


def read_levels(path):
    """Levels from a text file of 'code volts' lines; '#' starts a comment."""
    levels = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0]
            if not text.strip():
                continue
            match = LEVEL_LINE.match(text)
            if not match:
                raise LevelError(f"{path}:{number}: not a 'code volts' line: {line.strip()!r}")
            code, volts = int(match[1]), float(match[2])
            if not math.isfinite(volts):
                raise LevelError(f"{path}:{number}: level of code {code} is {volts}")
            if code in levels:
                raise LevelError(f"{path}:{number}: code {code} appears twice")
            levels[code] = volts
    check(levels)
    return levels


def check(levels, needed=(0, CODES - 1)):
    for code, volts in levels.items():
        if not 0 <= code < CODES:
            raise LevelError(f"code {code} is outside 0 to {CODES - 1}")
        if not math.isfinite(volts):
            raise LevelError(f"level of code {code} is {volts}")
    if missing := [code for code in needed if code not in levels]:
        raise LevelError(f"no level for code {', '.join(map(str, missing))}")
    if levels[CODES - 1] <= levels[0]:
        raise LevelError("the level of code 1023 is not above that of code 0")


def lsb(levels):
    """Average step of the endpoint line through codes 0 and 1023."""
    check(levels)
    return (levels[CODES - 1] - levels[0]) / (CODES - 1)


def code_error(levels):
    """Deviation of each level from the endpoint line, in LSB."""
    step = lsb(levels)
    return {code: (volts - levels[0] - code * step) / step for code, volts in sorted(levels.items())}


def transition_dnl(levels, code):
    """DNL of the step from code - 1 to code, in LSB."""
    check(levels, (0, CODES - 1, code - 1, code))
    return (levels[code] - levels[code - 1]) / lsb(levels) - 1.0


def worst(values):
    """The value of largest magnitude, sign kept; the first one wins a tie."""
    values = list(values)
    if not values:
        raise LevelError("nothing to take the worst of")
    return max(values, key=abs)


def msb_dnl(levels, transitions=MSB_TRANSITIONS):
    return {code: transition_dnl(levels, code) for code in transitions}


def ramp_dnl_inl(volts):
    """DNL and INL of a full ramp of 1024 levels, endpoint fit, in LSB."""
    volts = np.asarray(volts, dtype=float)
    if volts.shape != (CODES,):
        raise LevelError(f"a ramp needs {CODES} levels, got {volts.size}")
    if not np.all(np.isfinite(volts)):
        raise LevelError("the ramp holds a level that is not a number")
    levels = dict(enumerate(volts))
    step = lsb(levels)
    dnl = np.diff(volts) / step - 1.0
    inl = (volts - volts[0]) / step - np.arange(CODES)
    return dnl, inl
