#!/usr/bin/python3
# Logic bench parameters
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spicerun
from spicerun import ROOT, say

NOMINAL = ROOT / "tests" / "cases" / "model" / "nominal.params"
# The varactors add 0.46 to 0.53 pF on vctl (vco bench, all corners).
VARACTORS = 0.5e-12


def filter_values(corner):
    """R, C1 and C2 of the lpf cell from its admittance at 1 kHz and 100 MHz."""
    body = """
Iac 0 vctl dc 0 ac 1
Xlpf vctl 0 lpf
.control
set num_threads=1
ac lin 1 1e3 1e3
let ylow = imag(1/v(vctl))
print ylow
ac lin 1 1e8 1e8
let yre = real(1/v(vctl))
let yim = imag(1/v(vctl))
print yre yim
quit
.endc
"""
    log = spicerun.run(corner, "filter", body)
    ylow, yre, yim = (spicerun.measured(log, k) for k in ("ylow", "yre", "yim"))
    c2 = yim / (2 * math.pi * 1e8)
    return 1 / yre, ylow / (2 * math.pi * 1e3) - c2, c2


def main():
    # Take the typical corner, whatever signoff sets, since the logic bench has no corners
    corner = spicerun.Corner("tt", cells=["lpf"], own=True)
    resistance, c1, c2 = filter_values(corner)
    say(f"filter cell at tt: R {resistance / 1e3:.3f} kOhm, C1 {c1 * 1e12:.2f} pF, "
        f"C2 {c2 * 1e12:.3f} pF and {VARACTORS * 1e12:.2f} pF of varactors")

    # Replace the nominal set's filter
    values = {"r": resistance, "c1": c1, "c2": c2 + VARACTORS}
    lines = []
    for line in NOMINAL.read_text().splitlines():
        key = line.split("=")[0].strip()
        if key in values:
            line = f"{key} = {values.pop(key):.6g}"
        lines.append(line)
    if values:
        raise SystemExit(f"{NOMINAL} has no line for {', '.join(values)}")
    target = pathlib.Path(sys.argv[1])
    target.write_text(f"# written by {pathlib.Path(__file__).name}\n" + "\n".join(lines) + "\n")
    say(f"parameters in {target}")


if __name__ == "__main__":
    main()
