tauringtrim vc range: vcp ramped from vdd - 0.70 v to 0 v and back, codes 0 and 31
.include fixture.spice
.param code=0 top={vdd-0.7}

* vcp ramps at about 8 mV/ns and holds 12 ns at each level
vctl vctl 0 pwl(0
+ {top} 12n {top} 32n {top*2/3} 44n {top*2/3} 64n {top/3} 76n {top/3} 96n 0 108n 0 128n {top/3} 140n {top/3}
+ 160n {top*2/3} 172n {top*2/3} 192n {top} 204n {top})
ven enx 0 {vdig}
.ic v(xdut.p1)={vdd-0.2} v(xdut.n1)={vdd-0.5}

.control
set num_threads=1
option method=gear reltol=1e-3
set wr_singlescale
set wr_vecnames
save v(xdut.p4) v(xdut.n4) v(vcp)
tran 10p 204n 0 10p
wrdata range_code0.txt v(xdut.p4) v(xdut.n4) v(vcp)
alterparam code=31
reset
tran 10p 204n 0 10p
wrdata range_code31.txt v(xdut.p4) v(xdut.n4) v(vcp)
.endc
.end
