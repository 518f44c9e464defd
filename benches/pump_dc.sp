* Pump static currents, trim and leakage
Vdd vdd 0 {vdd}
xbias ib_vco ib ib_div ib_buf vmid vdd 0 bias

* load the other bias outputs like their consumers
xlv ib_vco ib_vco 0 0 sg13_lv_nmos w=8u l=1u ng=4
xld ib_div ib_div 0 0 sg13_lv_nmos w=8u l=1u ng=4
xlb ib_buf ib_buf 0 0 sg13_lv_nmos w=8u l=1u ng=4

* set static control levels
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Ven en 0 {vdd}
Vmiss miss 0 0
Vpark park 0 0
Vpol pol 0 0

* hold vctl from the bench
Vc vctl 0 {vdd/2}
xcp up upb dn dnb t0 t1 t2 t3 en miss park pol vctl vmid ib vdd 0 cp

.control
set num_threads=1
set wr_singlescale

* Create every vector before the first analysis. They then live in the const
* plot and stay visible after each new analysis plot.
let hi = @vdd[dc]
let mid = hi / 2
let kpol = 0
let kcode = 0
let kmode = 0
let kstate = 0
let klevel = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let iout = 0

* sweep UP alone, then DN alone
alter vup dc = hi
alter vupb dc = 0
dc vc 0.02 1.2 0.005
wrdata pump_up.txt i(vc)
alter vup dc = 0
alter vupb dc = hi
alter vdn dc = hi
alter vdnb dc = 0
dc vc 0.02 1.2 0.005
wrdata pump_dn.txt i(vc)
alter vdn dc = 0
alter vdnb dc = hi

* trim codes at mid-rail, both polarities
alter vc dc = mid
let kpol = 0
while kpol < 2
  alter vpol dc = hi * kpol
  let kcode = 0
  while kcode < 16
    let b0 = kcode - 2 * floor(kcode / 2)
    let b1 = floor(kcode / 2) - 2 * floor(kcode / 4)
    let b2 = floor(kcode / 4) - 2 * floor(kcode / 8)
    let b3 = floor(kcode / 8)
    alter vt0 dc = hi * b0
    alter vt1 dc = hi * b1
    alter vt2 dc = hi * b2
    alter vt3 dc = hi * b3
    op
    let iout = i(vc)
    echo "trim $&kpol $&kcode $&iout"
    let kcode = kcode + 1
  end
  let kpol = kpol + 1
end
alter vpol dc = 0

* tristated leakage with full trim, pump inputs both ways
let kmode = 0
while kmode < 2
  alter ven dc = hi * kmode
  alter vmiss dc = hi * kmode
  let kstate = 0
  while kstate < 2
    alter vup dc = hi * kstate
    alter vupb dc = hi * (1 - kstate)
    alter vdn dc = hi * (1 - kstate)
    alter vdnb dc = hi * kstate
    let klevel = 0
    while klevel < 3
      alter vc dc = 0.15 + klevel * (hi - 0.3) / 2
      op
      let iout = i(vc)
      echo "leak $&kmode $&kstate $&klevel $&iout"
      let klevel = klevel + 1
    end
    let kstate = kstate + 1
  end
  let kmode = kmode + 1
end
.endc
