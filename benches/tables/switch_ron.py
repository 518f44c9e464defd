#!/usr/bin/env python3
# Injection switch on-resistance table
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import spicerun

CORNERS = ["tt", "ss", "ff"]
SOURCE_MAX = 1.14
POINTS = 58
PROBE = 0.01
OUT = spicerun.ROOT / "build" / "tables" / "switch_ron.txt"


def switch_size():
    """Width, length and fingers of the injection switch as drawn in its cell."""
    text = (spicerun.ROOT / "cells" / "inj_pulse.spice").read_text()
    found = re.search(r"^xsw\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_nmos\s+(.*)$", text, re.M)
    if not found:
        raise SystemExit("no xsw device in cells/inj_pulse.spice")
    return found.group(1).strip()


def sweep(corner, size):
    """Ron against source voltage, gate at the corner's VDD, bulk at ground."""
    step = SOURCE_MAX / (POINTS - 1)
    body = f"""
vg g 0 {{vdd}}
vs s 0 0
vd d s {PROBE}
xsw d g s 0 sg13_lv_nmos {size}
.control
set num_threads=1
dc vs 0 {SOURCE_MAX} {step:.6g}
let ron = {PROBE} / abs(i(vd))
print v(s) ron
.endc
"""
    log = spicerun.run(corner, "switch_ron", body)
    rows = []
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 4 and parts[0].isdigit():
            rows.append((float(parts[2]), float(parts[3])))
    if len(rows) != POINTS:
        raise RuntimeError(f"expected {POINTS} points at {corner.name}, found {len(rows)}")
    return rows


def main():
    size = switch_size()
    columns = {}
    for name in CORNERS:
        spicerun.say(f"sweeping the switch ({size}) at {name}")
        corner = spicerun.Corner(name)
        try:
            columns[name] = sweep(corner, size)
        except RuntimeError as error:
            spicerun.say(f"failed: {error}")
            return 1
        worst = max(columns[name], key=lambda row: row[1])
        spicerun.say(f"{name}: {columns[name][0][1]:.1f} Ohm at 0 V, {worst[1]:.0f} Ohm at {worst[0]:.2f} V")
    OUT.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# injection switch {size}, gate at the corner's VDD, bulk at ground, Ron in Ohm",
             "# vsource_v " + " ".join(f"ron_{name}" for name in CORNERS)]
    for k in range(POINTS):
        lines.append(f"{columns[CORNERS[0]][k][0]:.4f} " + " ".join(f"{columns[name][k][1]:.6g}" for name in CORNERS))
    OUT.write_text("\n".join(lines) + "\n")
    spicerun.say(f"wrote {OUT.relative_to(spicerun.ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
