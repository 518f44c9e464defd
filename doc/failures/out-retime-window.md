# Feedback retiming missed its window at ss

Seen: sampling the fourth stage directly on the I clock, the fourth stage's edges landed 25 to
70 ps after an I edge at tt and 142 to 209 ps after one at ss, and at ss the rising feedback edge
moved by one I period (scratch chain bench at tt and ss).

Cause: four ripple stages trail the I clock by one to two periods, so no single sampling edge
suits every corner.

Fix: sample the fourth stage on the first stage's 1.6 GHz output, then on the I clock delayed by
two inverters inside the cell.
