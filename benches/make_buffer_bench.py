#-------------------------------------------------------------------------------
# make_buffer_bench.py  Writes the staircase and INL measures of the buffer bench
#-------------------------------------------------------------------------------

from pathlib import Path

STEPS = 40
HOLD_NS = 40


def staircase():
    points = [f"{step * HOLD_NS}n {-0.5 + (step - 1) / STEPS:.4f} {step * HOLD_NS + 1}n {-0.5 + step / STEPS:.4f}"
              for step in range(1, STEPS + 1)]
    rows = ["+ " + " ".join(points[index:index + 3]) for index in range(0, len(points), 3)]
    return ["vdiff diff 0 pwl(0 -0.5", *rows[:-1], rows[-1] + ")"]


def measures():
    lines = []
    for step in range(STEPS + 1):
        at = (step + 1) * HOLD_NS - 0.5
        lines.append(f".meas tran out{step:02d} find par('v(outp_curve)-v(outm_curve)') at={at:g}n")
    lines.append("")
    for step in range(1, STEPS):
        lines.append(f".meas tran error{step:02d} param='abs(out{step:02d}-out00-(out{STEPS}-out00)*{step}/{STEPS})'")
    lines.append("")
    previous = "error01"
    for step in range(2, STEPS):
        lines.append(f".meas tran worst{step:02d} param='max({previous},error{step:02d})'")
        previous = f"worst{step:02d}"
    lines.append(f".meas tran worst param='{previous}'")
    return lines


def main():
    out = [
        "*------------------------------------------------------------------------------",
        "* buffer_curve.spi  Buffer staircase and INL measures (generated)",
        "*------------------------------------------------------------------------------",
        "* Written by benches/make_buffer_bench.py; edit that script, not this file.",
        "",
        *staircase(),
        "",
        "* Each level is read 0.5 ns before the next step, the error of each against",
        "* the line through both ends.",
        *measures(),
    ]
    Path(__file__).with_name("buffer_curve.spi").write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
