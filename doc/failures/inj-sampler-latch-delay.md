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
follows the pulse across corners. The figures after the fix are in the injection sizing note.
