tauringtrim osc: code 16 at vc 0.80 v
.include fixture.spice
.param code=16 vc=0.8 tied=1

vctl vctl vref {vdd-vc}
ven enx 0 {vdig}

* stage 1 off balance, so the ring starts without relying on numerical noise
.ic v(xdut.p1)={vdd-0.2} v(xdut.n1)={vdd-0.5}

.control
set num_threads=1
option method=gear reltol=1e-3
save v(xdut.p4) v(xdut.n4) v(ck)
tran 10p 12n 0 10p
set wr_singlescale
set wr_vecnames
wrdata osc_gear.txt v(xdut.p4) v(xdut.n4) v(ck)

* trapezoidal integration at half the step, which the other benches' gear at 10 ps reads a little low against
option method=trap
reset
tran 5p 12n 0 5p
wrdata osc.txt v(xdut.p4) v(xdut.n4) v(ck)
.endc
.end
