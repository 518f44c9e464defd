#!/usr/bin/env python3
# Varactor C-V of the oscillator's bank
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import spicerun

FREQ = 6.3e9
STEPS = 16


def bank():
    """The bank's groups read from the core: (device, S/D node, bulk node, size) -> units a side."""
    groups = {}
    for line in (spicerun.ROOT / "cells" / "vco_core.spice").read_text().splitlines():
        fields = line.split()
        if not fields or "rfmode=1" not in fields or fields[2] not in ("sp", "sn"):
            continue
        drain, gate, source, bulk, device = fields[1:6]
        if drain != source:
            raise SystemExit(f"varactor with drain and source apart: {line}")
        size = " ".join(f for f in fields[6:] if not f.startswith("rfmode"))
        key = (device, drain, bulk, size)
        groups.setdefault(key, {"sp": 0, "sn": 0})[gate] += 1
    if not groups:
        raise SystemExit("no varactor found in cells/vco_core.spice")
    for key, count in groups.items():
        if count["sp"] != count["sn"]:
            raise SystemExit(f"group {key} differs between sp and sn")
    return {key: count["sp"] for key, count in groups.items()}


def sweep(corner, groups):
    """Capacitance (fF) and Q of one unit of each group against V_var = V_Ctrl - V_C."""
    nodes = {"vctl": "vctl", "vdd": "vdd", "vss": "0", "vmid": "vmid"}
    lines = ["vdd vdd 0 {vdd}", "vmid vmid 0 {vdd/2}", "vctl vctl 0 0"]
    for k, (device, drain, bulk, size) in enumerate(groups):
        lines.append(f"vg{k} g{k} 0 dc 0 ac 1")
        lines.append(f"xu{k} {nodes[drain]} g{k} {nodes[drain]} {nodes[bulk]} {device} {size} rfmode=1")
    alters = "".join(f"  alter vg{k} dc = vc\n" for k in range(len(groups)))
    values = "".join(f"  let c{k} = imag(-i(vg{k}))/(2*pi*{FREQ:g})*1e15\n"
                     f"  let q{k} = imag(-i(vg{k}))/real(-i(vg{k}))\n" for k in range(len(groups)))
    row = " ".join(f"$&c{k} $&q{k}" for k in range(len(groups)))
    body = "\n".join(lines) + f"""
.control
set num_threads=1
let k = 0
while k le {2 * STEPS}
  let vvar = {corner.vdd:g} * (k - {STEPS}) / {STEPS}
  if vvar lt 0
    let vc = {corner.vdd:g}
  else
    let vc = 0
  end
  let vct = vvar + vc
  alter vctl dc = vct
{alters}  ac lin 1 {FREQ:g} {FREQ:g}
{values}  echo "cvrow $&vvar $&vc $&vct {row}"
  let k = k + 1
end
.endc
"""
    log = spicerun.run(corner, f"varactor_cv_{corner.name}", body)
    rows = [[float(x) for x in l.split()[1:]] for l in log.splitlines() if l.startswith("cvrow ")]
    if len(rows) != 2 * STEPS + 1:
        raise SystemExit(f"expected {2 * STEPS + 1} bias points at {corner.name}, found {len(rows)}")
    return rows


def main():
    groups = bank()
    out = spicerun.ROOT / "build" / "tables"
    out.mkdir(parents=True, exist_ok=True)
    names = [f"{device}_{drain}_{bulk}" for device, drain, bulk, _ in groups]
    text = [f"# Varactor bank of vco_core, one unit of each group, AC at {FREQ / 1e9:g} GHz, gate on the secondary",
            "# V_var = V_Ctrl - V_C; V_C = VDD below zero (band 1), 0 from zero up (band 0)",
            "# groups (units a side): " + "; ".join(f"{n} {size} x{count}"
                                                   for n, ((_, _, _, size), count) in zip(names, groups.items())),
            "# corner V_var(V) V_C(V) V_Ctrl(V) " + " ".join(f"C_{n}(fF) Q_{n}" for n in names) + " C_side(fF)"]
    for name in ("tt", "ss", "ff"):
        corner = spicerun.Corner(name)
        spicerun.say(f"sweeping {len(groups)} varactor groups at {name}, {corner.vdd:g} V, {corner.temp:g} C")
        for row in sweep(corner, groups):
            caps = row[3::2]
            side = sum(c * n for c, n in zip(caps, groups.values()))
            text.append(f"{name} {row[0]:.4f} {row[1]:.3f} {row[2]:.4f} "
                        + " ".join(f"{v:.4g}" for v in row[3:]) + f" {side:.2f}")
    path = out / "varactor_cv.txt"
    path.write_text("\n".join(text) + "\n")
    spicerun.say(f"wrote {path.relative_to(spicerun.ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
