# The sampler's sweep ran the reference at 1.25 GHz

## Seen
In the clean-clone CI run here of commit d1ab006 (extracted core), the loop bench's sampler run
at tt, 192 MHz read 1011111111111 from early to late, so the bench found no single flip, took
the sampler's error from its clock (+84.9 ps) and wrote that clock into the model as its
instant; the model's locked loop then drifted to 38.8 MHz from 32 f_ref in 50 us
(`locked_offset_mhz`). The reference sweep on commit 6768d64 read the same pattern at 192 and
198 MHz (doc/failures/loop-sweep-misses.md). The run's own measurements (`prc_sampler.log` at
each CI point) show three faults of the sweep, not of the sampler:
- The sweep gave the reference a 0.4 ns pulse every 0.8 ns, with each edge moved to the tank
  crossing after its nominal time, so two edges came 0.65 ns apart at some points (tt 192 MHz,
  read 7; ss 192 MHz, read 9). There the sampler's clock did not fall at all; the bench read the
  next read's clock as that read's clock (1.34 ns after the edge, against 0.53 ns), which moved
  the mean clock from 88 to 144 ps after the pulse start, and read the latch's stale output.
- The sampler's clock comes through a starved stage whose bias follows the edges before it. At
  0.8 ns a read its delay from the edge fell by 12 ps over the sweep at tt (543.6 to 531.2 ps),
  by 48 ps at ss, 200 MHz (751.6 to 702.3 ps), and rose by 24 to 35 ps after each gap of
  0.93 ns. That drift is larger than the sweep's own span of 24 ps, and in the loop the edges
  come once a reference period, 5 ns apart.
- The first read was the first edge after 5.5 ns of a low reference; its output was undecided
  (0.78 V at tt 192 MHz, 0.45 V at tt 200 MHz) and was counted as late.

## Cause
The bench drove the sampler at six times the reference rate and took each read as valid without
checking that its clock had fired or that its output had decided.

## Fix
The sweep now runs the reference as in the loop, a clock at the reference period at half duty,
with two unread cycles after the tank's start, and moves each read edge to the tank crossing
nearest its nominal time, so the edges stay one reference period apart to within half a tank
cycle. A first sweep reads nine positions 12 ps apart about the zero; a second reads nine 2 ps
apart about the first one's flip. A read whose clock does not fall within the reference's high
half, or whose output lies between 20 and 80 % of VDD, stops the bench. Where the first sweep
does not flip, the error is still taken from the clock, and the log says so.

Runs of `benches/prc.py` alone at the loop's lock points of the CI run above (extracted core,
50 steps a cycle):

| Point | Band | Sweeps, early to late | Sampler error | Clock after the pulse start | Old sweep's error |
|---|---|---|---|---|---|
| tt, 192 MHz | 0 | 001111111 / 000001111 | -4.75 ps | 89.8 ps | +84.86 ps (no flip; its clock) |
| tt, 200 MHz | 1 | 000011111 / 001111111 | +5.49 ps | 89.6 ps | -6.12 ps |
| ss, 200 MHz | 1 | 001111111 / 000111111 | -18.85 ps | 114.9 ps | -9.10 ps (no flip; its clock) |
| ff, 200 MHz | 1 | 000000011 / 000011111 | +13.21 ps | 71.4 ps | -3.73 ps |

At ss, 192 MHz a run with a first sweep 12 ps apart read -23.41 ps (001111111 / 001111111),
where the old sweep gave -21.60 ps from its clock without a flip. Each read's clock now falls at
the same delay from its edge to within 0.2 ps over both sweeps (542.2 ps at tt, 407.7 ps at ff,
749.3 ps at ss), and every output is at a rail. A first try of the new sweep with 17 reads 2 ps
apart gave -4.49 ps at tt, 192 MHz, and at ss found no flip within 16 ps of the zero, which is
why the coarse sweep comes first. The edges are placed on the free run's crossings, and that run
ends at 13 ns; past its end, the tank's crossings slipped from its extrapolation by -1.6 to
+4.8 ps a read (why was not looked into: the tank still settling, or the sampler's load). The fine
sweep was first aimed with a line fitted to the slip that the coarse sweep measured; it is now
placed on the coarse run's own crossings, which were taken under the same conditions. The two sweeps take 270 to 320 s of CPU at a point, against about 35 s for the
old one.

The sampler's error is now read at every point, and it is 4.8 to 23 ps, against the plan's
1.5 ps (open item inj-sampler). Its flip lies 22 to 72 ps before its clock.

## In the CI run and the reference sweep
The clean-clone CI run here of commit 0fd8e4d read -4.75 and +5.49 ps at tt, -22.99 and
-18.85 ps at ss and -3.34 and +13.21 ps at ff (192 and 200 MHz), with one flip in every sweep and
the polarity check 1 at every point. `make loop-sweep` on the same commit read -4.7, +2.4, +14.0
and +5.5 ps at 192, 194, 196 and 200 MHz. At 198 MHz the first sweep read 001111110: the tank's
crossings slipped 4.5 ps a read from the free run's extrapolation, the nine reads spanned 108 ps, more than
half the tank's period, and the sweep caught the tank's next sign change as well as the flip.

## Second fix
Where a sweep flips twice half a period apart, the bench takes the flip nearest the zero; flips
spaced otherwise are no flip (doc/failures/loop-sweep-misses.md). The 198 MHz first sweep, read
again from its log, gives -5.9 ps with the polarity check 1.

## Placement of the fine sweep
Runs of `benches/prc.py` alone at tt 192 MHz, ff 200 MHz and ss 200 MHz (extracted core, the
lock points above), with the fine sweep placed on the coarse run's own crossings, read -4.28,
+13.20 and -19.29 ps, against -4.75, +13.21 and -18.85 ps with the fitted line, within the fine
sweep's 2 ps spacing. The fine reads landed 0.1 to 1.0 ps (ss), -0.3 to 2.6 ps (tt) and 1.5 to
4.9 ps (ff) from where they were aimed, the error growing over the sweep, so the crossings still
move a little with the edges.
