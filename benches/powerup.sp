tauringtrim power-up: from zero state, vdd, the vdig pins and ibias rise from 0 V over 200 ns
.include fixture.spice
.param code=31 tup=200n ten=400n entie=0 vcptop=0 tpace=400n

* vcp held at 0 V (a discharged loop filter), or at vdd - 0.70 V once the supply passes 0.70 V
bctl vctl 0 v={vcptop}*max(v(vdd)-0.7, 0)

* en rises at ten, or with entie = 1 follows the vdig domain through the ramp
een enb 0 vdigs 0 {entie}
ven enx enb pwl(0 0 {ten} 0 {ten+0.1n} {(1-entie)*vdig})

* corners every 18 ps from tpace on keep every step below 10 ps where the ring may start
vpace pace 0 pwl(0 0 18p 0 r=0 td={tpace})
rpace pace 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.p4) v(xdut.n4) v(xdut.en_on) v(xdut.ready) v(xdut.vbn)

* vcp 0 V, en 200 ns after the supply settles
tran 200p 408n 0 1n uic
let vd = v(xdut.p4) - v(xdut.n4)
meas tran early pp vd from=404n to=406n
meas tran late pp vd from=406n to=408n
if (late < 0.3) | (late > 1.05*early)
  reset
  tran 200p 422n 0 1n uic
end
wrdata powerup_vcp0_late.txt v(xdut.p4) v(xdut.n4) v(xdut.en_on) v(xdut.vbn)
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

* vcp 0 V, en tied to the vdig domain: the ring may start once the bias is ready
alterparam entie=1
alterparam tpace=$tfrom
reset
tran 200p $tstop 0 1n uic
let vd = v(xdut.p4) - v(xdut.n4)
meas tran early pp vd from=$tmid to=$tcheck
meas tran late pp vd from=$tcheck to=$tstop
if (late < 0.3) | (late > 1.05*early)
  reset
  tran 200p $tlong 0 1n uic
end
wrdata powerup_vcp0_tied.txt v(xdut.p4) v(xdut.n4) v(xdut.en_on) v(xdut.vbn)

* vcp at vdd - 0.70 V, en late
alterparam entie=0
alterparam vcptop=1
alterparam tpace=400n
reset
tran 200p 408n 0 1n uic
let vd = v(xdut.p4) - v(xdut.n4)
meas tran early pp vd from=404n to=406n
meas tran late pp vd from=406n to=408n
if (late < 0.3) | (late > 1.05*early)
  reset
  tran 200p 422n 0 1n uic
end
wrdata powerup_vctop_late.txt v(xdut.p4) v(xdut.n4) v(xdut.en_on) v(xdut.vbn)

* held asleep through the ramp, woken 200 ns after it, en 1 us later
alterparam vcptop=0
alterparam twake=400n
alterparam ten=1400n
alterparam tpace=1400n
reset
tran 200p 1408n 0 1n uic
let vd = v(xdut.p4) - v(xdut.n4)
meas tran early pp vd from=1404n to=1406n
meas tran late pp vd from=1406n to=1408n
if (late < 0.3) | (late > 1.05*early)
  reset
  tran 200p 1422n 0 1n uic
end
wrdata powerup_vcp0_asleep.txt v(xdut.p4) v(xdut.n4) v(xdut.en_on) v(xdut.vbn)
.endc
.end
