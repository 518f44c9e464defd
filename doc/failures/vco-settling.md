# Oscillator frequency still drifting at the end of a bench run

Seen: the frequency at one vctl kept rising by about 0.5 MHz a nanosecond from 3 to 12 ns
(point run at tt with div2_cml and inj_pulse as loads, 20 kOhm gate feeds).

Cause: the class-C gate bias was fed through 20 kOhm into the 384 fF coupling capacitors, a time
constant near 9 ns, and the gate level moves as the amplitude builds. A ringing of the tail node
with a period of about 3.5 ns also modulates the amplitude.

Fix: 8 kOhm gate feeds. With them, frequencies measured over 2 ns windows from 4 ns on agreed
within 4 MHz (same point run), which the bench's 5.5 ns of settling and 2 ns window allow for.
The remaining tail ringing is listed as an open point in the sizing note.
