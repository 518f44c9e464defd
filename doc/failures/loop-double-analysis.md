# Every analysis ran twice

## Seen
A 50 ns settling run took 124 s, and its log held two complete transient analyses.

## Cause
ngspice in batch mode runs the deck's `.tran` card after the `.control` block, which had already
run it with `run`.

## Fix
Every `.control` block that follows a `.tran` card ends with `quit`.
