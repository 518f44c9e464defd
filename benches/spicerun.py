# ngspice runs for the benches
import os
import pathlib
import re
import subprocess
import sys
import threading
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
LOCK = threading.Lock()
# CPU seconds of each run, by deck name
CPU = {}


def say(text):
    print(f"[{os.path.basename(sys.argv[0])}] {text}", flush=True)


class Corner:
    """The corner of this run: from signoff's environment, else from the locked limits."""

    def __init__(self, name=None, cells=None, own=False):
        if os.environ.get("SIGNOFF_HEADER") and not own:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.process = os.environ["SIGNOFF_PROCESS"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.fref = float(os.environ["SIGNOFF_FREF"])
            self.qw = float(os.environ["SIGNOFF_QW"])
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
            self.workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
            return
        self.name = name or os.environ.get("CORNER", "tt")
        limits = tomllib.loads((ROOT / "signoff" / "bacrys.limits.toml").read_text())
        row = next((c for c in limits["corner"] if c["name"] == self.name), None)
        if row is None:
            raise SystemExit(f"unknown corner {self.name}")
        self.process = row["process"]
        self.vdd = float(os.environ.get("VDD", row["vdd"]))
        self.temp = float(os.environ.get("TEMP", row["temp"]))
        self.fref = float(os.environ.get("FREF", row["params"]["fref"]))
        self.qw = float(os.environ.get("QW", row["params"]["qw"]))
        self.workdir = ROOT / "build" / "work" / os.environ.get("RUN", f"{pathlib.Path(sys.argv[0]).stem}_{self.name}")
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.header = self.workdir / "header.spice"
        self.netlist = self.workdir / "cells.spice"
        passives = {"tt": "typ", "ss": "wcs", "ff": "bcs"}[self.process]
        self.header.write_text(header_text(self.name, self.process, passives, self.vdd, self.temp,
                                           self.fref, self.qw))
        # outside signoff, only the bench's own cells (all of them when none are named)
        self.netlist.write_text(netlist_text(cells or os.environ.get("CELLS", "").split()))


def header_text(name, process, passives, vdd, temp, fref, qw):
    """Model header: transistors and diodes at PROCESS, resistors, capacitors and HBTs at PASSIVES."""
    mos = f"mos_{process}"
    libs = [("cornerMOSlv.lib", mos), ("cornerMOShv.lib", mos), ("cornerRES.lib", f"res_{passives}"),
            ("cornerCAP.lib", f"cap_{passives}"), ("cornerHBT.lib", f"hbt_{passives}"),
            ("cornerDIO.lib", f"dio_{process}")]
    lines = [f"* {name}"] + [f".lib {KIT}/models/{f} {section}" for f, section in libs]
    lines += [f".temp {temp:g}", f".param vdd={vdd:g}", f".param fref={fref:g}", f".param qw={qw:g}"]
    return "\n".join(lines) + "\n"



def mismatch_text(header, seed):
    """A model header with the kit's mismatch sections for transistors, resistors, capacitors and HBTs,
    and a fixed seed; refused unless it holds exactly those five sections."""
    moved, count = re.subn(r"^(\.lib\s+\S+\s+(?:mos|res|cap|hbt)_\w+?)(?<!_mismatch)$", r"\1_mismatch", header,
                           flags=re.M | re.I)
    if count != 5:
        raise RuntimeError(f"the model header has {count} sections that take mismatch, not 5")
    return moved + f".option seed={seed}\n"

# drawn cells: outside signoff, runs take their extraction (make extracted) in place of the schematic
DRAWN = {"vco_core": ROOT / "build" / "merged" / "vco_core.spice"}


def netlist_text(names):
    """The named cells' netlists, or every cell's when none are named; a drawn cell's extraction."""
    names = list(names) or sorted(f.stem for f in (ROOT / "cells").glob("*.spice"))
    files = []
    for name in names:
        path = DRAWN.get(name, ROOT / "cells" / f"{name}.spice")
        if not path.exists():
            raise SystemExit(f"{path} is missing" + ("; make extracted writes it" if name in DRAWN else ""))
        files.append(path)
    return "".join(f.read_text() + "\n" for f in files)


def run(corner, name, body, params=None, fallback=None):
    """Write deck NAME in the corner's folder, run ngspice on one thread, return the log.

    With FALLBACK (deck lines), a run whose initial transient point falls back to ngspice's
    pseudo-transient operating point is stopped at once and run again with those lines added.
    """
    folder = corner.workdir
    folder.mkdir(parents=True, exist_ok=True)
    init = "".join(f"osdi '{KIT}/osdi/{o}'\n" for o in OSDI)
    spiceinit = folder / ".spiceinit"
    # write it once, since runs on other threads may be reading it
    with LOCK:
        if not spiceinit.exists() or spiceinit.read_text() != init:
            spare = folder / f".spiceinit.{threading.get_ident()}"
            spare.write_text(init)
            spare.replace(spiceinit)
    lines = [f"* {name}", f".include {corner.header}", f".include {corner.netlist}"]
    for key, value in (params or {}).items():
        lines.append(f".param {key}={value}")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n" + body.rstrip() + "\n.end\n")
    log = folder / f"{name}.log"
    output, code, cpu = _ngspice(folder, deck, stop_at="Transient op started" if fallback else None)
    CPU[name] = cpu
    if code is None:
        # the pseudo-transient operating point crawls on these circuits
        log.with_suffix(".first.log").write_text(output)
        say(f"run {name}: the initial point did not converge; running it again with {fallback.strip()}")
        deck.write_text("\n".join(lines) + "\n" + body.rstrip() + "\n" + fallback.rstrip() + "\n.end\n")
        output, code, cpu = _ngspice(folder, deck)
        CPU[name] += cpu
    log.write_text(output)
    bad = [l for l in output.splitlines()
           if l.lower().startswith(("error", "fatal")) or "simulation interrupted" in l.lower()
           or "timestep too small" in l.lower() or "measure failed" in l.lower()]
    if code != 0 or bad:
        raise RuntimeError(f"ngspice failed on {deck}: {bad[:3] or code}")
    return output


def _ngspice(folder, deck, stop_at=None):
    """Output, exit code (None when stopped at STOP_AT) and CPU seconds of one ngspice run."""
    env = dict(os.environ, OMP_NUM_THREADS="1")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=env,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines, stopped = [], False
    for line in process.stdout:
        lines.append(line)
        if stop_at and stop_at in line:
            process.kill()
            stopped = True
            break
    process.stdout.close()
    # wait4 gives this run's own CPU time, which holds when other threads run ngspice too
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    code = None if stopped else process.returncode
    return "".join(lines), code, usage.ru_utime + usage.ru_stime


def report_cpu():
    """Log the CPU time of every ngspice run this process made, each run's and the sum."""
    for name, cpu in sorted(CPU.items(), key=lambda item: -item[1]):
        say(f"cpu {name}: {cpu:.1f} s")
    say(f"ngspice CPU time {sum(CPU.values()) / 60:.1f} min over {len(CPU)} runs")


def require_cells(corner, cells):
    """Refuse a netlist that lacks any of the cells a bench loads its blocks with."""
    netlist = corner.netlist.read_text().lower()
    missing = [c for c in cells if f".subckt {c} " not in netlist]
    if missing:
        raise RuntimeError(f"the netlist lacks the cells {', '.join(missing)}")
    return netlist


def deck(path):
    """The text of a committed deck under benches/, without its title line and .end."""
    lines = (ROOT / "benches" / path).read_text().splitlines()
    return "\n".join(l for l in lines[1:] if l.strip().lower() != ".end")


def measured(log, key):
    """A value printed by meas or echo as 'key = number'; a missing one is an error."""
    for line in log.splitlines():
        parts = line.replace("=", " = ").split()
        if len(parts) >= 3 and parts[0].lower() == key.lower() and parts[1] == "=":
            try:
                return float(parts[2])
            except ValueError:
                break
    raise RuntimeError(f"no value for {key}")


def initial(log, node):
    """A node's voltage in the log's table of the initial transient solution; missing is an error."""
    lines = log.splitlines()
    try:
        start = lines.index("Initial Transient Solution")
    except ValueError:
        raise RuntimeError("the log has no initial transient solution") from None
    for line in lines[start + 1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == node.lower():
            return float(words[1])
        if line.startswith("Doing analysis") or line.startswith("No. of Data Rows"):
            break
    raise RuntimeError(f"no initial voltage for {node}")


def measure(command, path, *options):
    """Figures that the measurement program prints as 'name = number'; any other line is an error."""
    program = ROOT / "build" / "bin" / "measure"
    if not program.exists():
        raise RuntimeError(f"{program} is missing; build it with make measure")
    done = subprocess.run([str(program), command, *map(str, options), str(path)],
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"measure {command} failed on {path}: {done.stderr.strip()}")
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise RuntimeError(f"measure {command} printed an unparsed line: {line!r}") from None
    if not figures:
        raise RuntimeError(f"measure {command} printed no figure for {path}")
    return figures
