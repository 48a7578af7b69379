tauringtrim supply: codes 0, 16, 31 at vc 0.80 v, supply stepped by 30 mv
.include fixture.spice
.param code=0 vc=0.8 sup=0 tied=1

* the step stays inside 1.14 to 1.26 v, and vcp follows the supply
.param step={vdd > 1.23 ? -0.03 : 0.03} dv={sup*step}
vctl vctl vref {vdd+dv-vc}
ven enx 0 {vdig}

* ready and kick held where they stand with en high, as a fixed start for the operating point
vready xdut.ready 0 {vdd+dv}
vkick xdut.kick 0 0
.ic v(xdut.p1)={vdd+dv-0.2} v(xdut.n1)={vdd+dv-0.5}

.control
set num_threads=1
option method=gear reltol=1e-3
set wr_singlescale
set wr_vecnames
save v(xdut.p4) v(xdut.n4) v(vsup)

* each run ends five periods after settling at the slowest corner (0.64, 1.0 and 1.25 GHz at codes 0, 16, 31)
tran 10p 10n 0 10p
wrdata supply_code0_0.txt v(xdut.p4) v(xdut.n4) v(vsup)
alterparam code=16
reset
tran 10p 7.5n 0 10p
wrdata supply_code16_0.txt v(xdut.p4) v(xdut.n4) v(vsup)
alterparam code=31
reset
tran 10p 6.5n 0 10p
wrdata supply_code31_0.txt v(xdut.p4) v(xdut.n4) v(vsup)

* stepped supply
alterparam sup=1
reset
tran 10p 6.5n 0 10p
wrdata supply_code31_1.txt v(xdut.p4) v(xdut.n4) v(vsup)
alterparam code=16
reset
tran 10p 7.5n 0 10p
wrdata supply_code16_1.txt v(xdut.p4) v(xdut.n4) v(vsup)
alterparam code=0
reset
tran 10p 10n 0 10p
wrdata supply_code0_1.txt v(xdut.p4) v(xdut.n4) v(vsup)
.endc
.end
