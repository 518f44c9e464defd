# Loop rows that moved with the converter's input pair

## Seen
The converter's input pair (doc/failures/gate-cml2cmos-input-pair.md) went into every deck that
holds `cml2cmos`, and the loop, blocks, divider and inj benches were not run with it before the
clean-clone CI run of commit dbf2f90 (extracted core). In that run two rows that the run of commit
2c69e4b met were missed:

| Row | Point | Run of 2c69e4b | Run of dbf2f90 |
|---|---|---|---|
| correction_sign | tt, 192 MHz | 1 | 0 |
| lock_time | tt, 200 MHz | 7.20 to 7.80 us at every point | 8.158 us |

At the same time lock_tt was met at both points (0.047 and 0.229 ps), and the divider bench lost
no I clock edge at ff (2 before) and 9 at ss (48 before). The whole IP at tt now counts 33 tank
cycles and 17 I clock edges in one reference period at both references, where it counted 32 and
16, and its power at tt rose from 9.9 to 12.4 and 12.6 mW.

## Cause
Not traced. The input pair adds delay between the tank and the CMOS clocks that clock the
feedback divider and its retiming flops, and the blocks bench refits the model at that new point.
The lock from reset in the refitted model took 8.158 us at tt 200 MHz in band 1, and the
ten-cycle runs at tt no longer hold the count, so the equilibrium that the runs start from is
likely off.

## Fix
Not made. The next step is the loop bench at tt 192 MHz by hand with the converter's delay read
from the gate bench, then the trim search's settle times against the refitted gain.
