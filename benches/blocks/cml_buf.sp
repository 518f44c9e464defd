* Output buffer into the PHY load
.options method=trap

Vbuf vdd_buf 0 {vdd}
Iib vdd_buf ib 50u

* tank drive through kit resistors
Vtp tp 0 sin({vdd} {atank/2} {ftank} 0 0 0)
Vtn tn 0 sin({vdd} {atank/2} {ftank} 0 0 180)
xrsp tp ckp 0 rppd w=2u l=0.77u b=0
xrsn tn ckn 0 rppd w=2u l=0.77u b=0

* buffer and PHY load of 100 fF a side
xbuf ckp ckn outp outn ib vdd_buf 0 cml_buf
xlp outp 0 cap_cmim w=8.16u l=8.16u
xln outn 0 cap_cmim w=8.16u l=8.16u

.control
set num_threads=1
tran {tstep} {tstop}
let vod = v(outp) - v(outn)
meas tran i_buf avg i(Vbuf) from={tmeas} to={tstop}
meas tran vod_max max vod from={tmeas} to={tstop}
meas tran vod_min min vod from={tmeas} to={tstop}
wrdata buf.txt v(outp) v(outn)
.endc
