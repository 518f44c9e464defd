# Pump DN current falling below mid-rail

## What was seen
In a DC sweep of `cp` at tt with DN on, the current fell from 131 uA at 0.6 V
to 116 uA at 0.3 V, so the compliance window ended near 0.4 V.

## Cause
Two causes were found in turn. The 3 um NMOS steering switch dropped 180 mV at
mid-rail, because its source sits at about 0.4 V and body effect leaves little
overdrive. Once the switch was widened, the sink itself still lost 20 % over
the range. It runs in weak inversion for headroom, where drain-induced barrier
lowering moves the current exponentially with the drain voltage. Cascodes of
0.3 um length helped only partly, since their own barrier lowering moved the
sink's drain.

## Fix
The steering switches were widened to 12 um (NMOS) and 24 um (PMOS), and both
pump sources got low-voltage cascodes of 0.5 um length. The window is now
0.165 V to 1.04 V at tt.

## Run
DC sweeps of `cp` with `bias` at tt, then the `pump` bench at tt, ss and ff.
