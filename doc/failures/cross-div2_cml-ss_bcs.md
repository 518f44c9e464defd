# div2_cml and cml2cmos: no divided clock at ss with low-resistance passives

## Seen
At the ss_bcs crossing (ss transistors, bcs passives, 1.14 V, 105 C) the divider path gave no
CMOS clock. The CML divider did not divide with the 6.6 GHz, 0.8 V differential peak drive of
the ss bench: I stayed within 1.3 mV differential, and `cki` stayed at 0 V. The run folder is
build/work/cross-ss_bcs-divider (`benches/blocks/run_blocks.py ss`, schematic, cells of commit
9ef58b0). At the ss corner, which differs only in its passives (wcs), the same bench divides
at 6.6 and 6.0 GHz (build/work/cross-signoff_ss-divider).

Diagnostic runs of the same deck (build/work/cross-diag-ss_bcs) gave the following.

| Drive | Divider reference | I, differential peak | cki |
|---|---|---|---|
| 6.4 GHz, 0.8 V | 50 uA | 0.6 mV | none |
| 6.0 GHz, 0.8 V | 50 uA | 0.1 mV | none |
| 6.4 GHz, 1.0 V | 50 uA | 0.11 V | none |
| 6.6 GHz, 0.8 V | 65.5 uA | 0.14 V | none |

The 65.5 uA case scales the reference as the bias cell's pump current scales from ss to ss_bcs
(140 to 183 uA). The oscillator's own amplitude at ss_bcs is 1.05 to 1.15 V
(build/work/cross-ss_bcs-vco), so in the product the drive is nearer the 1.0 V case.

## Cause
As far as found, the latches' loop gain is short at 105 C on slow transistors once the rppd
loads are 18 % lower (bcs against wcs), so a 0.8 V drive no longer switches them. Where the
divider does divide, its 0.11 to 0.14 V output is too small for `cml2cmos`, whose self-biased
inverters did not toggle on it either.

## Fix needed
The latches need more loop gain at ss with bcs loads (wider pairs or a larger load with the
tail current kept), and the converter more gain (see doc/failures/cross-cml2cmos-ss_cold.md).
Note that the bench feeds the divider from an ideal 50 uA reference, which does not follow the
bias cell over the passives' corner, so the divider must be rechecked with its reference
taken from `bias`.

## Fix
The latches got that gain (doc/failures/div2-balanced-ff-hot.md): 12u hold pairs, and 700 ohm
loads on 15 tail units. Run in the whole IP from power-up on the bias cell's own reference (count
bench, full sweep of both bands, `make count-sweep`, doc/divider_count.md), the CML outputs held
2 tank cycles in every period at ss_bcs without mismatch and with seeds 1 to 3, and so did the I
and Q clocks but for one Q edge lost at the band switch in seed 1. The converter's own gain at
ss_cold is still short (doc/failures/cross-cml2cmos-ss_cold.md).
