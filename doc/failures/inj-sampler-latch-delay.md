# inj_pulse: the sampler decides about 50 ps after its clock

## Seen
The first PRC of the resistive branch (tt, schematic, `benches/prc.py` in
build/work/inj-prc/tt1) put the restoring zero's rising crossing 59.7 ps after the pulse
start. The sampler's clock fell 40.7 ps after the pulse start, but a sweep of the tank's
crossing across it, with the switch off, flipped the latch's reading only when the crossing
came 28.6 ps after the zero, which is about 49 ps after the clock.

## Cause
The StrongARM latch sampled the switch nodes directly. Its decision is set by what it
integrates while it regenerates, and the tank moves by about 60 mV in 10 ps there, so the
effective instant sits well after the clock edge. That delay is a gate delay, so it follows
the corner, while the zero's position follows the pulse width, which the starved stage holds.
Moving the clock alone could meet one corner only.

## Fix
The switch nodes are held on small capacitors by NMOS track switches whose gate falls at the
sampling instant, and the latch compares the held voltages a few gates later. The track pulse
is formed like the switch's gate pulse (a NAND3 of the reference, a half-delayed reference
from a second starved stage and the retimed enable, then three inverters), so the instant
follows the pulse across corners.

## Second miss: track switches too slow
With 2 um track switches and 9 fF holding capacitors, the sampler read `late` on every edge of
the sweep at tt and ff, including crossings 25 to 32 ps before its instant (`inj` bench,
build/work/inj-tt1 and inj-ff1, schematic). A traced rerun at tt (build/work/inj-smp/a) showed
why. The switches lagged the 6 GHz swing by about 30 ps, so one held node stayed near 0.8 V from
the last crest while the other crept up, and the held pair no longer matched the tank at the
instant. 12 um switches on 1.5 fF (build/work/inj-smp/d) read early crossings (48 to 74 ps
early) as 0 and a late one (61 ps) as 1, so that version is the one in the cell. In that run
the sweep missed its target range, because the wider switches load the switch nodes and the
tank's crossings drifted from the run without a pulse that placed the edges. The flip was
therefore not resolved. A rerun at tt with its own run without a pulse
(build/work/inj-smp/tt-fresh) placed the crossing 17 ps before the zero to 17 ps after it, and
every edge read `late`. Together the two runs put the effective instant 17 to 48 ps before the
zero, where the track gate's fall (72 ps after the pulse start at tt) would put it within a few
picoseconds. The cause of that lead is not found yet, and the sampler's error is still open.
