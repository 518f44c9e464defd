# No feedback edge to start the ten-cycle run from

## Seen
In the first whole `signoff run`, the loop bench at ff and 192 MHz stopped with "no feedback
edge late enough in the free run", so no figure of that run was printed.

## Cause
The ten-cycle run starts the reference two periods before a feedback edge of the free run, more
than 1 ns after the start. At 192 MHz two periods are 10.4 ns, and the free run of 16 ns had its
last feedback edge too early.

## Fix
The free run lasts 22 ns, so at least one feedback edge falls late enough at both reference
frequencies.
