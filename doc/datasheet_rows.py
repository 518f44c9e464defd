#!/usr/bin/env python3
# Datasheet rows from signoff's report
import argparse
import csv
import json
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "datasheet_rows.md"
CONFIGS = ("bacrys", "vco_core")
# figures that signoff reads from the model or from runs that mix it with transistors
MODEL_BENCHES = {"blocks": "model", "logic": "model", "flow": "logic layout (OpenROAD)"}
MIXED_FIGURES = {"loop.lock_err_ps": "model oscillator and dividers, transistor loop blocks",
                 "loop.model_phase_err_pct": "model against extracted",
                 "loop.model_freq_err_pct": "model against extracted"}


def say(text):
    print(f"[datasheet_rows] {text}", flush=True)


def rows():
    """Every row of the locked limits, then the project's own rows, in file order."""
    found = []
    for name in CONFIGS:
        for path, own in ((ROOT / "signoff" / f"{name}.limits.toml", False), (ROOT / "signoff" / f"{name}.toml", True)):
            for spec in tomllib.loads(path.read_text()).get("spec", []):
                found.append(dict(spec, config=name, own=own))
    return found


def limit(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g}{unit}" if low == high else f"{low:g} to {high:g}{unit}"
    elif low is not None:
        text = f"at least {low:g}{unit}"
    elif high is not None:
        text = f"at most {high:g}{unit}"
    else:
        raise SystemExit(f"row {spec['name']} has no limit")
    notes = []
    if spec.get("corners"):
        notes.append(", ".join(spec["corners"]))
    if spec.get("stretch"):
        notes.append("stretch")
    if spec["own"]:
        notes.append("project's row")
    return text + (f" ({'; '.join(notes)})" if notes else "")


def drawn_benches():
    """Benches that hold the drawn core, whose extraction signoff simulates in place of its schematic."""
    config = tomllib.loads((ROOT / "signoff" / "bacrys.toml").read_text())
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("extracted")}
    benches = set()
    for bench in config.get("bench", []):
        cells = bench.get("cell", [])
        if drawn & set([cells] if isinstance(cells, str) else cells):
            benches.add(bench["name"])
    return benches


def source(spec, netlist):
    # signoff's netlist column names the schematic for the whole models configuration, so a bench
    # that holds the drawn core is named here from the configuration's cell lists
    bench = spec["figure"].split(".")[0]
    if spec["figure"] in MIXED_FIGURES or bench in MODEL_BENCHES:
        return MIXED_FIGURES.get(spec["figure"]) or MODEL_BENCHES[bench]
    if spec["config"] == "bacrys" and bench in drawn_benches():
        return "extracted core, other blocks schematic"
    return netlist


def from_reports(folder, run):
    """Figures, runs and sources from each configuration's report and values table."""
    table, verdicts = {}, []
    for name in CONFIGS:
        report = folder / name / "report.json"
        values = folder / name / "spec" / "values.csv"
        for path in (report, values):
            if not path.exists():
                raise SystemExit(f"{path} is missing; the generator reads a whole signoff run")
        verdict = json.loads(report.read_text()).get("verdict")
        if not verdict:
            raise SystemExit(f"{report} holds no verdict")
        verdicts.append(f"{name} {verdict}")
        with values.open() as file:
            for line in csv.DictReader(file):
                if not {"row", "where", "value", "unit", "netlist"} <= set(line):
                    raise SystemExit(f"{values} lacks a column: {line}")
                table.setdefault((name, line["row"]), []).append(line)
    figures = {}
    for spec in rows():
        lines = table.get((spec["config"], spec["name"]), [])
        bench = spec["figure"].split(".")[0]
        if not lines:
            figures[spec["name"]] = ("no figure in the report", f"{bench} bench, {run}", "")
            continue
        text = "; ".join(f"{float(l['value']):.4g}{' ' + l['unit'] if l['unit'] else ''} at {l['where']}"
                         for l in lines)
        netlists = sorted({l["netlist"] for l in lines})
        figures[spec["name"]] = (text, f"{bench} bench, {run}", source(spec, ", ".join(netlists)))
    return figures, f"signoff's report of {run} (verdicts: {', '.join(verdicts)})"


def from_interim(path):
    """Figures typed from the pending list and the README, each with its run and source."""
    with path.open() as file:
        typed = {line["row"]: (line["figure"], line["run"], line["source"]) for line in csv.DictReader(file)}
    return typed, f"the figures of {path.relative_to(ROOT)}, typed from signoff/pending and the README"


def main():
    parser = argparse.ArgumentParser()
    group = parser.add_mutually_exclusive_group(required=True)
    group.add_argument("--run", help="the signoff run that wrote build/signoff, as it should be named")
    group.add_argument("--interim", type=pathlib.Path, help="a typed table of figures")
    parser.add_argument("--reports", type=pathlib.Path, default=ROOT / "build" / "signoff")
    options = parser.parse_args()

    # Read the figures
    if options.run:
        say(f"reading the reports in {options.reports}")
        figures, origin = from_reports(options.reports, options.run)
    else:
        say(f"reading {options.interim}")
        figures, origin = from_interim(options.interim.resolve())

    # Write one line a row
    lines = [f"<!-- generated by doc/datasheet_rows.py from {origin}; rerun it rather than edit this file -->",
             "", "# Datasheet rows", "",
             f"Every row of the specification's limits and the project's own rows, from {origin}. "
             "Source says whether a figure comes from the model, the schematic or the extracted core.",
             "", "| Row | Limit | Figure | Run | Source |", "|---|---|---|---|---|"]
    missing = []
    for spec in rows():
        if spec["name"] not in figures:
            missing.append(spec["name"])
            continue
        figure, run, where = figures[spec["name"]]
        lines.append(f"| {spec['name']} | {limit(spec)} | {figure} | {run} | {where or 'none'} |")
    if missing:
        raise SystemExit(f"no figure line for {', '.join(missing)}")
    OUTPUT.write_text("\n".join(lines) + "\n")
    say(f"wrote {OUTPUT.relative_to(ROOT)} with {len(lines) - 8} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
