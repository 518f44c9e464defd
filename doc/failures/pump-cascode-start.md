# Pump bias with a stable state at zero current

## What was seen
After the input diode and the PMOS bias leg were cascoded, every operating
point of the `pump` bench's static run failed gmin and source stepping and
fell back to a transient operating point. The static run at tt did not finish
in three minutes.

## Cause
The NMOS cascode gate `ncas` was fed by a PMOS on `pg`, and `pg` was set by a
leg whose cascode sat on `ncas`. With `ncas` at 0 V that leg carries no
current, `pg` rises to VDD and `ncas` stays at 0 V. The circuit had a second
stable state with no current in the pump.

## Fix
`ncas` is now fed from VDD through an rppd (0.5u x 150u) into its diode, so it
does not depend on `pg`. The static run at tt converges again and takes about
20 s.

## Run
Static part of the `pump` bench at tt.
