# Loop filter values from its cell
import math

import spicerun

AC_DECK = """
Iac 0 vctl dc 0 ac 1
Xlpf vctl 0 lpf
.control
set num_threads=1
ac lin 1 1e3 1e3
let ylow = imag(1/v(vctl))
print ylow
ac lin 1 1e8 1e8
let yre = real(1/v(vctl))
let yim = imag(1/v(vctl))
print yre yim
quit
.endc
"""


def values(corner):
    """R, C1 and C2 of the lpf cell at the corner, from its admittance at 1 kHz and 100 MHz."""
    log = spicerun.run(corner, "filter", AC_DECK)
    ylow, yre, yim = (spicerun.measured(log, k) for k in ("ylow", "yre", "yim"))
    c2 = yim / (2 * math.pi * 1e8)
    return 1 / yre, ylow / (2 * math.pi * 1e3) - c2, c2
