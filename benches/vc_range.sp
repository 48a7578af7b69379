tauringtrim vc range: vcp ramped from vdd - 0.70 v to 0 v and back, codes 0 and 31
.include fixture.spice
.param code=0 top={vdd-0.7} hold=10n slew=20meg ramp={top/2/slew}

* the first hold is longer, because the ring starts from its .ic
.param first={hold+4n}

* ramps of 20 mV/ns, twice the fast end of what a charge pump gives vcp while the loop acquires,
* because the replica loop lags vcp more the faster it moves
vlevel level 0 pwl(0 {top} {first} {top} {first+ramp} {top/2} {first+hold+ramp} {top/2} {first+hold+2*ramp} 0
+ {first+2*hold+2*ramp} 0 {first+2*hold+3*ramp} {top/2} {first+3*hold+3*ramp} {top/2} {first+3*hold+4*ramp} {top}
+ {first+4*hold+4*ramp} {top})

* the levels are vcp against the corner's supply, taken in proportion to the vdd pin, so that the top is Vc 0.70 V
* below the pin and the bottom 0 V
bctl vctl 0 v=v(level)*(v(vdd)-0.7)/{top}
ven enx 0 {vdig}

* ready and kick held where they stand with en high, as a fixed start for the operating point
vready xdut.ready 0 {vdd}
vkick xdut.kick 0 0
.ic v(xdut.p1)={vdd-0.2} v(xdut.n1)={vdd-0.5}

.control
set num_threads=1
option method=gear reltol=1e-3
set wr_singlescale
set wr_vecnames
save v(xdut.p4) v(xdut.n4) v(level)
tran 10p 112n 0 10p
wrdata range_code0.txt v(xdut.p4) v(xdut.n4) v(level)
alterparam code=31
reset
tran 10p 112n 0 10p
wrdata range_code31.txt v(xdut.p4) v(xdut.n4) v(level)
.endc
.end
