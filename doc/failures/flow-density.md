# The logic's layout misses the global density minimums

## Seen
The kit's DRC deck on the flow's final GDS of the control logic (`make flow`) gives six markers,
all of them global density rules. Every other rule of the deck is clean.

| Rule | Layer | Density | Minimum |
|---|---|---|---|
| AFil.g | Activ | 24.70 % | 35 % |
| M1.j | Metal1 | 20.92 % | 35 % |
| M2.j | Metal2 | 16.94 % | 35 % |
| M3.j | Metal3 | 18.11 % | 35 % |
| M4.j | Metal4 | 28.13 % | 35 % |
| M5.j | Metal5 | 33.48 % | 35 % |

## Cause
The block is judged alone, over its own 326 um square, while the rules are written for a whole
chip. The flow's metal fill (`USE_FILL` with the platform's rules) is already in the GDS and
brings Metal5 close, but it draws no Activ or GatPoly fill. About half of the core is filler
cells, which carry no Activ.

## Fix
Not fixed. One attempt was made: the kit's own filler script (`filler.py` in the kit's KLayout
scripts) run on the final GDS wrote the layout back unchanged, and its cause was not traced.
Density is normally met by the chip's fill across the whole die, so the row stays a stretch row
with six markers until the logic is placed in the IP's layout and filled there.
