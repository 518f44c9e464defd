# Sequencer stuck in BIAS after a disable

## Seen
With the enable bit cleared for 1 us and set again after `cal_fail`, the logic stayed in BIAS and
never opened the gate (`make -C rtl check`, case "no band locks" with the retry, behavioural
stand-in).

## Cause
The window timer restarts only on a change of state. While the enable bit was clear the logic
stayed in BIAS, so the timer ran on past 20 cycles, and BIAS left only when the timer equalled
exactly 19.

## Fix
The timer also restarts while the enable bit is clear, so BIAS always waits 20 cycles after the
enable, and every window now ends when the timer reaches its limit or more. The retry after
`cal_fail` is a case of the testbench.
