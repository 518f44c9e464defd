#!/usr/bin/env python3
# FO4 and TSPC toggle tables
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import spicerun

SIZES = [0.5, 1.0, 2.0]
RATIO = 2.7
TOGGLE = [3.0e9, 4.0e9, 5.0e9, 6.0e9, 7.0e9, 8.0e9]


def fo4(corner, wn):
    # drive one inverter into four copies of itself, behind two shaping stages
    wp = wn * RATIO
    body = f"""
.options method=trap
.subckt fo4_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w={wp:g}u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w={wn:g}u l=0.13u ng=1
.ends
Vdd vdd 0 {{vdd}}
Vs s 0 pulse(0 {{vdd}} 0.1n 30p 30p 0.5n 1n)
xrs s s1 0 rppd w=2u l=0.77u b=0
xa s1 a vdd 0 fo4_inv
xa1 s1 n1 vdd 0 fo4_inv
xa2 s1 n2 vdd 0 fo4_inv
xa3 s1 n3 vdd 0 fo4_inv
xb a b vdd 0 fo4_inv
xb1 a m1 vdd 0 fo4_inv
xb2 a m2 vdd 0 fo4_inv
xb3 a m3 vdd 0 fo4_inv
xc b c vdd 0 fo4_inv
xc1 b k1 vdd 0 fo4_inv
xc2 b k2 vdd 0 fo4_inv
xc3 b k3 vdd 0 fo4_inv
xd c d vdd 0 fo4_inv
xd1 c j1 vdd 0 fo4_inv
xd2 c j2 vdd 0 fo4_inv
xd3 c j3 vdd 0 fo4_inv
.control
set num_threads=1
tran 1p 2.2n
meas tran tphl trig v(b) val={corner.vdd / 2:g} rise=2 targ v(c) val={corner.vdd / 2:g} fall=2
meas tran tplh trig v(b) val={corner.vdd / 2:g} fall=2 targ v(c) val={corner.vdd / 2:g} rise=2
.endc
"""
    log = spicerun.run(corner, f"fo4_{wn:g}", body)
    return 0.5 * (spicerun.measured(log, "tphl") + spicerun.measured(log, "tplh"))


def toggles(corner, frequency):
    # clock one TSPC stage through two inverters and check that it halves the frequency
    period = 1 / frequency
    body = f"""
.options method=trap
.subckt tg_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
xn y a vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3
.ends
Vdd vdd 0 {{vdd}}
Vs s 0 pulse(0 {{vdd}} 0 {period / 8:.4g} {period / 8:.4g} {period * 3 / 8:.4g} {period:.4g})
xrs s s1 0 rppd w=2u l=0.77u b=0
xi1 s1 ckb vdd 0 tg_inv
xi2 ckb ck vdd 0 tg_inv
xd1 ck q1 q1b vdd 0 tspc_div
xd2 q1 q2 q2b vdd 0 tspc_div
.control
set num_threads=1
tran {period / 50:.4g} {40 * period:.4g}
meas tran tck trig v(ck) val={corner.vdd / 2:g} rise=20 targ v(ck) val={corner.vdd / 2:g} rise=36
meas tran tq trig v(q1) val={corner.vdd / 2:g} rise=10 targ v(q1) val={corner.vdd / 2:g} rise=18
.endc
"""
    try:
        log = spicerun.run(corner, f"toggle_{frequency / 1e9:g}", body)
    except RuntimeError:
        return False
    ratio = spicerun.measured(log, "tq") / spicerun.measured(log, "tck")
    return abs(ratio - 1) < 0.01


def main():
    out = spicerun.ROOT / "build" / "tables"
    out.mkdir(parents=True, exist_ok=True)
    rows = ["# corner Wn(um) Wp(um) FO4(ps)"]
    for name in ("tt", "ss", "ff"):
        corner = spicerun.Corner(name)
        for wn in SIZES:
            spicerun.say(f"FO4 at Wn {wn:g} um, corner {name}")
            rows.append(f"{name} {wn:g} {wn * RATIO:g} {fo4(corner, wn) * 1e12:.1f}")
    (out / "fo4.txt").write_text("\n".join(rows) + "\n")
    spicerun.say("wrote build/tables/fo4.txt")

    rows = ["# corner highest clock (GHz) that the tspc_div cell halves, of " +
            " ".join(f"{f / 1e9:g}" for f in TOGGLE)]
    for name in ("tt", "ss", "ff"):
        corner = spicerun.Corner(name)
        best = 0.0
        for frequency in TOGGLE:
            spicerun.say(f"TSPC stage at {frequency / 1e9:g} GHz, corner {name}")
            if not toggles(corner, frequency):
                break
            best = frequency
        if best == 0.0:
            raise RuntimeError(f"tspc_div does not divide at {TOGGLE[0] / 1e9:g} GHz at {name}")
        rows.append(f"{name} {best / 1e9:g}")
    (out / "tspc_toggle.txt").write_text("\n".join(rows) + "\n")
    spicerun.say("wrote build/tables/tspc_toggle.txt")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"delay tables failed: {error}", file=sys.stderr)
        sys.exit(1)
