tauringtrim vc hold: vcp pulled to 0 v through the loop filter for 1 us and released, code 16, vc 0.80 v
.include fixture.spice
.param code=16 vc=0.8 tied=1 before=12n edge=1n hold=1u

* the filter's source falls to 0 V and returns, so vcp moves through the fixture's 2 kOhm and 2 pF; the level
* is taken in proportion to the vdd pin, so that Vc is referred to the pin
vlevel level 0 pwl(0 {vdd-vc} {before} {vdd-vc} {before+edge} 0 {before+edge+hold} 0 {before+2*edge+hold} {vdd-vc})
bctl vctl 0 v=v(level)*(v(vdd)-vc)/{vdd-vc}
ven enx 0 {vdig}
.ic v(xdut.p1)={vdd-0.2} v(xdut.n1)={vdd-0.5}

.control
set num_threads=1
option method=gear reltol=1e-3
set wr_singlescale
set wr_vecnames
save v(xdut.p4) v(xdut.n4) v(level) v(vcp) v(xdut.vbn)
tran 10p 1300n 0 10p
wrdata hold.txt v(xdut.p4) v(xdut.n4) v(level) v(vcp) v(xdut.vbn)
.endc
.end
