tauringtrim standby: en low from a settled state, then rising at 2 ns
.include fixture.spice
.param code=16 vc=0.8 top=0 sensed={top > 0 ? 0 : 1}

* top = 1 sets Vc to vdd - 0.25 V
vctl vctl vref {top > 0 ? 0.25 : vdd-vc}
ven enx 0 pwl(0 0 2n 0 2.1n {vdig})

.control
set num_threads=1
option method=gear reltol=1e-3
set wr_singlescale
set wr_vecnames
save v(xdut.vbn) i(vsup)

tran 10p 10n 0 10p
wrdata standby_vc080_code16.txt v(xdut.vbn) i(vsup)
alterparam code=0
alterparam vc=0.7
reset
tran 10p 10n 0 10p
wrdata standby_vc070_code0.txt v(xdut.vbn) i(vsup)

* top of the vc range: the replica's standby current is largest there
alterparam code=31
alterparam top=1
reset
tran 10p 10n 0 10p
wrdata standby_vchigh_code31.txt v(xdut.vbn) i(vsup)
.endc
.end
