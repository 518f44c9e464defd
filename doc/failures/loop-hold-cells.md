# The whole-IP decks lost the held divider stages

## Seen
In a whole CI run of commit 5387b7f every loop run stopped at its first whole-IP deck
(`top_free`) with "unknown subckt: xtop.xdiv.xh". The same bench had run by hand.

## Cause
The held TSPC stages and the hold flop were written as extra subcircuits in
`cells/tspc_div.spice`. signoff builds each listed cell's netlist from the subcircuits that the
cell itself reaches, so it dropped them, while the divider chain in `benches/assembly` uses them.
A run by hand concatenates whole files and hid this.

## Fix
`tspc_div_holdhi`, `tspc_div_holdlo` and `fb_hold_ff` have files of their own and are listed as
cells in `signoff/bacrys.toml` and in the loop bench. The failed run's `top_free` deck, with its
netlist and the three new cells, then resolved every subcircuit and ran (0.3 ns, tt, 192 MHz).
