tauringtrim vc range: vcp stepped from vdd - 0.70 v to 0 v and back, codes 0 and 31
.include fixture.spice
.param code=0 top={vdd-0.7}

* levels of 10 ns with 100 ps edges, the first one 2 ns longer
vctl vctl 0 pwl(0 {top} 12n {top} 12.1n {top*2/3} 22n {top*2/3} 22.1n {top/3} 32n {top/3} 32.1n 0
+ 42n 0 42.1n {top/3} 52n {top/3} 52.1n {top*2/3} 62n {top*2/3} 62.1n {top})
ven enx 0 {vdig}
.ic v(xdut.p1)={vdd-0.2} v(xdut.n1)={vdd-0.5}

.control
set num_threads=1
option method=gear reltol=1e-3
set wr_singlescale
set wr_vecnames
save v(xdut.p4) v(xdut.n4) v(vcp)
tran 10p 72n 0 10p
wrdata range_code0.txt v(xdut.p4) v(xdut.n4) v(vcp)
alterparam code=31
reset
tran 10p 72n 0 10p
wrdata range_code31.txt v(xdut.p4) v(xdut.n4) v(vcp)
.endc
.end
