# inj_pulse: switch gate never rose

## Seen
With the enable applied in a NOR2 after the pulse NAND and minimum-size gates, the pulse
at the NAND output reached only 0.83 V and was 60 ps wide, and the switch gate stayed at
0 V at every corner (scratch transient of ref_rx and inj_pulse, schematic).

## Cause
A 60 to 90 ps pulse does not survive a chain of stacked minimum gates at fan-outs of four
or more. The three-high PMOS stack of the first NOR3 version was worse still.

## Fix
The retimed enable is the third input of the pulse NAND3, as planned, and no gate follows
it except the three-stage driver (2u, 5u, 12u NMOS). The NAND3 NMOS are 4 um and both
NAND inputs are driven through matched 1u and 2u inverters.

## Run
Same transient after the change: full-swing gate pulses of 90, 69 and 85 ps at tt, ss and
ff. At ss the pulse still peaks at only 0.83 V with the 6 um starved device, which is why
the cell keeps a wider pulse (see the sizing note).
