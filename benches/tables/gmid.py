#!/usr/bin/env python3
# gm/ID tables for the lv devices
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import spicerun

LENGTHS = ["0.13u", "0.26u", "0.5u"]
WIDTH = "1u"


def main():
    out = spicerun.ROOT / "build" / "tables"
    out.mkdir(parents=True, exist_ok=True)
    for name in ("tt", "ss", "ff"):
        corner = spicerun.Corner(name)
        for device in ("nmos", "pmos"):
            rows = []
            for length in LENGTHS:
                spicerun.say(f"sweeping sg13_lv_{device} at L {length}, corner {name}")
                table = gm_table(corner, device, length)
                rows += [f"{length} {r}" for r in table]
            path = out / f"gmid_{device}_{name}.txt"
            path.write_text("# L VGS ID/W(A/um) gm/ID(1/V) gm/gds fT(Hz)\n" + "\n".join(rows) + "\n")
            spicerun.say(f"wrote {path.relative_to(spicerun.ROOT)}")


def gm_table(corner, device, length):
    # sweep VGS at VDS = 0.6 V, then 0.65 V for gds
    sign = "-" if device == "pmos" else ""
    body = f"""
.options method=trap
Vd d 0 {sign}0.6
Vg g 0 0
XM d g 0 0 sg13_lv_{device} w={WIDTH} l={length} ng=1
.control
set num_threads=1
let rows = 0
dc Vg 0 {sign}1.2 {sign}0.05
let id = abs(i(Vd))
let gm = abs(deriv(i(Vd)))
wrdata {corner.workdir}/dc_{device}_{length}.txt id gm
alter Vd {sign}0.65
dc Vg 0 {sign}1.2 {sign}0.05
let id2 = abs(i(Vd))
wrdata {corner.workdir}/dc2_{device}_{length}.txt id2
.endc
"""
    spicerun.run(corner, f"gmid_{device}_{length}", body)
    first = read(corner.workdir / f"dc_{device}_{length}.txt")
    second = read(corner.workdir / f"dc2_{device}_{length}.txt")
    caps = gate_cap(corner, device, length)
    rows = []
    for (vgs, id_a, _, gm), (_, id_b), cgg in zip(first, second, caps):
        if id_a <= 1e-12:
            continue
        gds = abs(id_b - id_a) / 0.05
        width_um = float(WIDTH[:-1])
        ft = gm / (2 * 3.14159265 * cgg)
        rows.append(f"{abs(vgs):.3f} {id_a / width_um:.4e} {gm / id_a:.3f} {gm / gds if gds > 0 else float('inf'):.1f} {ft:.3e}")
    if not rows:
        raise RuntimeError(f"empty sweep for {device} {length}")
    return rows


def gate_cap(corner, device, length):
    # gate capacitance at each VGS of the sweep, from the gate current at 1 GHz
    sign = "-" if device == "pmos" else ""
    steps = " ".join(f"{sign}{0.05 * k:.2f}" for k in range(25))
    body = f"""
Vd d 0 {sign}0.6
Vg g 0 dc 0 ac 1
XM d g 0 0 sg13_lv_{device} w={WIDTH} l={length} ng=1
.control
set num_threads=1
foreach bias {steps}
  alter @Vg[dc] = $bias
  ac lin 1 1e9 1e9
  let cgg = abs(imag(i(Vg))) / (2 * 3.14159265e9)
  echo "gate $bias $&cgg"
  destroy all
end
.endc
"""
    log = spicerun.run(corner, f"cgg_{device}_{length}", body)
    caps = [float(line.split()[2]) for line in log.splitlines() if line.startswith("gate ")]
    if len(caps) != 25:
        raise RuntimeError(f"gate capacitance sweep incomplete for {device} {length}")
    return caps


def read(path):
    rows = []
    for line in path.read_text().split("\n"):
        parts = line.split()
        if len(parts) >= 4:
            rows.append(tuple(float(p) for p in parts[:4]))
        elif len(parts) == 2:
            rows.append(tuple(float(p) for p in parts))
    if not rows:
        raise RuntimeError(f"no data in {path}")
    return rows


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"gm/ID tables failed: {error}", file=sys.stderr)
        sys.exit(1)
