tauringtrim wake: from the long-sleep state, pwr_on rises at 10 ns with en low (en 1 us later) or en high
.include fixture.spice
.param code=31 twake=10n ten=1010n enhigh=0 vcpv=0 vcptop=0 tpace=1010n sensed={vcptop > 0 ? 1 : 0}
vctl vctl vref {vcptop > 0 ? vdd+dv-0.7 : vcpv}
ven enx 0 pwl(0 {enhigh*vdig} {ten} {enhigh*vdig} {ten+0.1n} {vdig})

* corners every 18 ps from tpace on keep every step below 10 ps where the ring may start
vpace pace 0 pwl(0 0 18p 0 r=0 td={tpace})
rpace pace 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.p4) v(xdut.n4) v(xdut.en_on) v(xdut.ready) v(xdut.vbn)

* vcp vcp0
alterparam twake=0
alterparam enhigh=0
alterparam tpace=1010n
reset
op
wrdata wake_vcp0_settled.txt v(xdut.vbn)
alterparam twake=10n
reset
tran 200p 1018n 0 1n
let vd = v(xdut.p4) - v(xdut.n4)
meas tran early pp vd from=1014n to=1016n
meas tran late pp vd from=1016n to=1018n
if (late < 0.3) | (late > 1.05*early)
  reset
  tran 200p 1032n 0 1n
end
wrdata wake_vcp0_en_low.txt v(xdut.p4) v(xdut.n4) v(xdut.en_on) v(xdut.vbn)
meas tran tready when v(xdut.ready)=0.5 rise=1
set tfrom = $&tready
let tstop = tready + 10n
set tstop = $&tstop
let tcheck = tready + 8n
set tcheck = $&tcheck
let tmid = tready + 6n
set tmid = $&tmid
let tlong = tready + 24n
set tlong = $&tlong
alterparam enhigh=1
alterparam tpace=$tfrom
reset
tran 200p $tstop 0 1n
let vd = v(xdut.p4) - v(xdut.n4)
meas tran early pp vd from=$tmid to=$tcheck
meas tran late pp vd from=$tcheck to=$tstop
if (late < 0.3) | (late > 1.05*early)
  reset
  tran 200p $tlong 0 1n
end
wrdata wake_vcp0_en_high.txt v(xdut.p4) v(xdut.n4) v(xdut.en_on) v(xdut.vbn)

* vcp vcp025
alterparam vcpv=0.25
alterparam twake=0
alterparam enhigh=0
alterparam tpace=1010n
reset
op
wrdata wake_vcp025_settled.txt v(xdut.vbn)
alterparam twake=10n
reset
tran 200p 1018n 0 1n
let vd = v(xdut.p4) - v(xdut.n4)
meas tran early pp vd from=1014n to=1016n
meas tran late pp vd from=1016n to=1018n
if (late < 0.3) | (late > 1.05*early)
  reset
  tran 200p 1032n 0 1n
end
wrdata wake_vcp025_en_low.txt v(xdut.p4) v(xdut.n4) v(xdut.en_on) v(xdut.vbn)
meas tran tready when v(xdut.ready)=0.5 rise=1
set tfrom = $&tready
let tstop = tready + 10n
set tstop = $&tstop
let tcheck = tready + 8n
set tcheck = $&tcheck
let tmid = tready + 6n
set tmid = $&tmid
let tlong = tready + 24n
set tlong = $&tlong
alterparam enhigh=1
alterparam tpace=$tfrom
reset
tran 200p $tstop 0 1n
let vd = v(xdut.p4) - v(xdut.n4)
meas tran early pp vd from=$tmid to=$tcheck
meas tran late pp vd from=$tcheck to=$tstop
if (late < 0.3) | (late > 1.05*early)
  reset
  tran 200p $tlong 0 1n
end
wrdata wake_vcp025_en_high.txt v(xdut.p4) v(xdut.n4) v(xdut.en_on) v(xdut.vbn)

* vcp vctop
alterparam vcptop=1
alterparam twake=0
alterparam enhigh=0
alterparam tpace=1010n
reset
op
wrdata wake_vctop_settled.txt v(xdut.vbn)
alterparam twake=10n
reset
tran 200p 1018n 0 1n
let vd = v(xdut.p4) - v(xdut.n4)
meas tran early pp vd from=1014n to=1016n
meas tran late pp vd from=1016n to=1018n
if (late < 0.3) | (late > 1.05*early)
  reset
  tran 200p 1032n 0 1n
end
wrdata wake_vctop_en_low.txt v(xdut.p4) v(xdut.n4) v(xdut.en_on) v(xdut.vbn)
meas tran tready when v(xdut.ready)=0.5 rise=1
set tfrom = $&tready
let tstop = tready + 10n
set tstop = $&tstop
let tcheck = tready + 8n
set tcheck = $&tcheck
let tmid = tready + 6n
set tmid = $&tmid
let tlong = tready + 24n
set tlong = $&tlong
alterparam enhigh=1
alterparam tpace=$tfrom
reset
tran 200p $tstop 0 1n
let vd = v(xdut.p4) - v(xdut.n4)
meas tran early pp vd from=$tmid to=$tcheck
meas tran late pp vd from=$tcheck to=$tstop
if (late < 0.3) | (late > 1.05*early)
  reset
  tran 200p $tlong 0 1n
end
wrdata wake_vctop_en_high.txt v(xdut.p4) v(xdut.n4) v(xdut.en_on) v(xdut.vbn)
.endc
.end
