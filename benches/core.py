#!/usr/bin/env python3
# Band overlap of the drawn oscillator core: both V_C bands over the pump's window of vctl, on the
# netlist that signoff gives for vco_core (extracted from the layout), with the pi-model windings
# and the core's next stages (divider, output buffer into the PHY's load, pulse generator held off)
# as loads, and the bias from the bias cell.
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spicerun  # noqa: E402
import vco  # noqa: E402

# cells around the core, from their schematics: its configuration lists vco_core alone
LOAD_CELLS = ("windings",) + vco.LOAD_CELLS


def main():
    corner = spicerun.Corner()
    core = corner.netlist.read_text()
    if ".subckt vco_core " not in core.lower():
        raise SystemExit("core bench: the netlist has no vco_core")
    # the core as signoff gives it, then the loads' schematics
    netlist = corner.workdir / "core_and_loads.spice"
    netlist.write_text(core + "\n" + spicerun.netlist_text(LOAD_CELLS))
    corner.netlist = netlist
    spicerun.say(f"corner {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, qw {corner.qw:g}; "
                 f"vco_core as signoff gives it, the windings and loads from their schematics")

    figures = vco.band_figures({band: vco.sweep(corner, band) for band in (0, 1)})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    code = main()
    spicerun.report_cpu()
    sys.exit(code)
