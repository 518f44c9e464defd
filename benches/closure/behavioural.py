#!/usr/bin/python3
# Behavioural loop closure
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import spicerun
from spicerun import ROOT, say

corner = spicerun.Corner(cells=[])
design = dict(vlock=0.6, kvco=450e6, tdiv=300e-12, dinj=250e-12, ph0=0.1, dv0=0.02)

# Run the loop with injection off and on
for beta in (1e-4, 0.7):
    say(f"behavioural loop, beta {beta:g}: K_vco 450 MHz/V, 125 uA, 7 kOhm, 60 pF, 3 pF")
    body = spicerun.deck("closure/behavioural.sp") + """
.tran 2p 4u 3.9u 10p
.control
set num_threads=1
run
wrdata behavioural.txt v(ref) v(fb) v(vctl)
quit
.endc
"""
    spicerun.run(corner, "behavioural", body, dict(design, beta=beta))
    done = subprocess.run([str(ROOT / "build/bin/measure"), "phase", "--level", str(corner.vdd / 2),
                           "--ref", "0", "--vec", "1", "--last", "10",
                           str(corner.workdir / "behavioural.txt")],
                          stdout=subprocess.PIPE, text=True, check=True)
    say(f"last ten cycles at beta {beta:g}: " + ", ".join(done.stdout.split("\n")[:4]))
