#!/usr/bin/python3
# Logic bench parameters
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import lpf
import spicerun
from spicerun import ROOT, say

NOMINAL = ROOT / "tests" / "cases" / "model" / "nominal.params"
# The varactors add 0.46 to 0.53 pF on vctl (vco bench, all corners).
VARACTORS = 0.5e-12


def main():
    # Take the typical corner, whatever signoff sets, since the logic bench has no corners
    corner = spicerun.Corner("tt", cells=["lpf"], own=True)
    resistance, c1, c2 = lpf.values(corner)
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
