#!/usr/bin/env python3
"""Join the fingers that Magic extracts as separate MOS devices back into the schematic's units.

merge_fingers.py EXTRACTED.spice SCHEMATIC.spice OUT.spice

Magic writes one device for every gate finger (a 4 um, 8-finger varactor becomes eight 0.5 um
devices), which makes the core's transient runs four to five times slower than the schematic's.
Devices of the same model, length and options whose terminals join the same nets (source and drain
in either order) are in parallel. Each such set becomes as many instances as the schematic has
devices on those nets, each with the schematic's finger count ng and the fingers' width, which is
how the kit's PCell draws one unit: the kit's model has terms that depend on ng, and one instance
of 112 fingers or 112 of one finger each run differently from the units that are drawn. The
junction areas and perimeters are summed on the terminal they belong to and shared out between
the instances. A set whose fingers do not make whole units of the schematic is an error.
Every other line (capacitances, resistors, MIM capacitors) is copied unchanged.
"""
import re
import sys

NUMBER = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    """A SPICE number with its scale letter."""
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise SystemExit(f"merge_fingers: unparsed number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def units(path):
    """The schematic's MOS devices of vco_core: finger counts by (source/drain nets, gate, bulk, model, l)."""
    found = {}
    for line in open(path).read().splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and len(words) > 5 and words[5].startswith(("sg13_lv_nmos", "sg13_lv_pmos")):
            drain, gate, source, bulk, model = words[1:6]
            params = dict(w.split("=", 1) for w in words[6:])
            key = (tuple(sorted((drain, source))), gate, bulk, model, f"{value(params['l']):.4g}")
            found.setdefault(key, []).append(int(params.get("ng", "1")))
    if not found:
        raise SystemExit(f"merge_fingers: no MOS device in {path}")
    return found


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: merge_fingers.py EXTRACTED.spice SCHEMATIC.spice OUT.spice")
    schematic = units(sys.argv[2])
    lines = open(sys.argv[1]).read().splitlines()
    groups, order, out, fingers = {}, [], [], 0
    for line in lines:
        words = line.split()
        if words and words[0][0] in "xX" and len(words) > 5 and words[5].startswith(("sg13_lv_nmos", "sg13_lv_pmos")):
            drain, gate, source, bulk, model = words[1:6]
            params = dict(w.split("=", 1) for w in words[6:])
            if "m" in params or params.get("ng", "1") != "1":
                raise SystemExit(f"merge_fingers: a device already has m or ng: {line}")
            options = tuple(sorted((k, v) for k, v in params.items() if k not in ("w", "ad", "as", "pd", "ps")))
            key = (tuple(sorted((drain, source))), gate, bulk, model, options)
            if key not in groups:
                groups[key] = {"w": 0.0, "n": 0, "area": {}, "perim": {}}
                order.append(key)
                out.append(key)
            group = groups[key]
            group["w"] += value(params["w"])
            group["n"] += 1
            for node, a, p in ((drain, "ad", "pd"), (source, "as", "ps")):
                group["area"][node] = group["area"].get(node, 0.0) + value(params.get(a, "0"))
                group["perim"][node] = group["perim"].get(node, 0.0) + value(params.get(p, "0"))
            fingers += 1
        else:
            out.append(line)
    text, instances = [], 0
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        (drain, source), gate, bulk, model, options = item
        group = groups[item]
        options_ = dict(options)
        fingers_of = schematic.get(((drain, source), gate, bulk, model, f"{value(options_['l']):.4g}"))
        if not fingers_of or len(set(fingers_of)) != 1 or sum(fingers_of) != group["n"]:
            raise SystemExit(f"merge_fingers: {group['n']} fingers of {model} on {drain} {gate} {source} {bulk} "
                             f"are not the schematic's units {fingers_of}")
        parts = len(fingers_of)
        # source and drain on one net (the varactors): the net's junction shared between them
        share = (0.5 if drain == source else 1.0) / parts
        extra = " ".join(f"{k}={v}" for k, v in options)
        for part in range(parts):
            n = group["n"] // parts + (1 if part < group["n"] % parts else 0)
            instances += 1
            text.append(f"XM{instances} {drain} {gate} {source} {bulk} {model} w={group['w'] * n / group['n'] * 1e6:.6g}u "
                        f"ng={n} ad={share * group['area'][drain]:.6g} pd={share * group['perim'][drain]:.6g} "
                        f"as={share * group['area'][source]:.6g} ps={share * group['perim'][source]:.6g} {extra}".rstrip())
    if not order:
        raise SystemExit("merge_fingers: no MOS device in the netlist")
    header = (f"* generated by layout/merge_fingers.py from {sys.argv[1]} and {sys.argv[2]}: "
              f"{fingers} extracted fingers joined into {instances} instances")
    open(sys.argv[3], "w").write(header + "\n" + "\n".join(text) + "\n")
    print(header[2:])


if __name__ == "__main__":
    main()
