tauringtrim startup: en rises at 1 ns from a disabled, settled state
.include fixture.spice
.param code=0 vc=0.7 hold=-1 sensed={hold < 0 ? 1 : 0}

* hold >= 0 pins vcp there in place of vdd - vc
vctl vctl vref {hold < 0 ? vdd-vc : hold}
ven enx 0 pwl(0 0 1n 0 1.1n {vdig})

.control
set num_threads=1
option method=gear reltol=1e-3
set wr_singlescale
set wr_vecnames
save v(xdut.p4) v(xdut.n4)

* vc 0.70 v
tran 10p 12n 0 10p
wrdata start_vc070_code0.txt v(xdut.p4) v(xdut.n4)
alterparam code=31
reset
tran 10p 12n 0 10p
wrdata start_vc070_code31.txt v(xdut.p4) v(xdut.n4)

* vcp held at 0 v
alterparam hold=0
reset
tran 10p 12n 0 10p
wrdata start_vcp0_code31.txt v(xdut.p4) v(xdut.n4)
alterparam code=0
reset
tran 10p 12n 0 10p
wrdata start_vcp0_code0.txt v(xdut.p4) v(xdut.n4)

* vcp held at 0.25 v
alterparam hold=0.25
reset
tran 10p 12n 0 10p
wrdata start_vcp025_code0.txt v(xdut.p4) v(xdut.n4)
alterparam code=31
reset
tran 10p 12n 0 10p
wrdata start_vcp025_code31.txt v(xdut.p4) v(xdut.n4)
.endc
.end
