# vco_core: amplitude above its range at ff, 105 C and 1.14 V

## Seen
At the ff_hot crossing (ff transistors, bcs passives, 1.14 V, 105 C, qw 12) the tank's
differential peak stayed between 1.14 and 1.23 V over both bands, above the 0.8 to 1.1 V that
the tail is sized for. The core drew 1.25 mW at 6.4 GHz against 0.82 mW at ff, and the stress
margin shrank to 0.09 V (largest Vgs and Vgd 1.56 V). The range held, 5.968 to 6.462 GHz, with
89 MHz of overlap against 118 MHz at ff. The run folder is build/work/cross-ff_hot-vco
(`benches/vco.py`, schematic, cells of commit 9ef58b0). The ff figures come from
build/work/cross-signoff_ff-vco, the same bench at the ff corner on the same cells.

## Cause
The tail is a copy of the bias cell's current, which rises at 105 C with low-resistance
passives (the pump's copy is 204 uA there against 124 uA at ff, see
doc/failures/cross-bias-ff_hot.md), and the amplitude follows the tail.

## Fix needed
A tail current that holds over temperature and the resistor's corner (the bias fix), or an
amplitude loop on the tail, after which the stress margin must be rechecked at ff_hot and ff.

## With the tail reference
Rerun on the extracted core with the tail reference and the 0.6 pF tail capacitor
(build/work/cross-ff_hot-vco, `benches/crossings.py vco`): 0.965 to 1.061 V over both bands,
inside the window, with 6.051 to 6.464 GHz and 155 MHz of overlap.
