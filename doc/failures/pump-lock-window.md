# PFD lock flag low at zero phase error

## What was seen
The first lock flag sampled `up OR dn` a fixed delay after its rising edge. In a
transient of the PFD alone at tt, with reference and feedback aligned, the flag
stayed low because the minimum pulse (flip-flop reset included) was longer than
the sampling delay. A second version sampled the XOR of the two flip-flops, but the
XOR made a 120 ps glitch at zero error and its window came out 55 ps on one side
and 75 ps on the other.

## Cause
The first version compared a delay chain against the reset path, whose delay
does not track a chain of inverters. In the XOR version each complement input
lagged its true input by one inverter, which made the glitch and skewed the
window.

## Fix
Each flip-flop's output now clocks a sampling flip-flop, through two slow
inverters and two plain ones, that reads the other flip-flop. A side that finds
the other still low has led by more than the window. The reset path no longer
enters the comparison, and both sides are the same circuit. At tt the flag now
stays high with the feedback up to 120 ps late or 130 ps early, and drops at
130 ps late or 150 ps early.

## Run
Scratch transients of `pfd` alone at tt, with the feedback delayed from -150 ps
to +150 ps in steps of 10 ps to 20 ps.
