#-------------------------------------------------------------------------------
# make_converge_cases.py  Writes the logs of the convergence tests
#-------------------------------------------------------------------------------

from pathlib import Path

CODES = (0, 1023, 127, 128, 255, 256, 511, 512)
LSB = 1e-3
HERE = Path(__file__).parent


def log(shifts, trims):
    """Levels on an ideal 1 mV line, moved by shifts[(block, code)] volts."""
    lines = ["Circuit: levels written by make_converge_cases.py for the convergence tests", ""]
    for block in ("pre", "cal"):
        for code in CODES:
            level = (code - 511.5) * LSB + shifts.get((block, code), 0.0)
            lines.append(f"{block}_p{code} = {0.525 + level / 2:.9f}")
            lines.append(f"{block}_m{code} = {0.525 - level / 2:.9f}")
    for key, code in trims.items():
        for index in range(4):
            lines.append(f"trim_{key}_{index} = {1.8 if code >> index & 1 else 0.0}")
    lines += ["", "Total analysis time (seconds) = 10.0"]
    return "\n".join(lines) + "\n"


def main():
    mid = {f"{half}{bit}": 8 for half in "pn" for bit in (7, 8, 9)}
    flipped = dict(mid, p9=10)
    moved = {("pre", 128): 0.03e-3, ("pre", 256): -0.08e-3, ("cal", 512): 0.2e-3}
    (HERE / "converge_quarter.txt").write_text(log({}, mid))
    (HERE / "converge_normal.txt").write_text(log(moved, mid))
    (HERE / "converge_flipped.txt").write_text(log({("pre", 128): 0.03e-3, ("cal", 512): 0.2e-3}, flipped))


if __name__ == "__main__":
    main()
