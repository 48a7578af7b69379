tauringtrim replica: ring disabled, vc from 0.70 v to vdd - 0.25 v, codes 0 and 31
.include fixture.spice
.param code=0

* sweep runs 0 to 1 across the vc range of the corner
vsweep sweep 0 0
bctl vctl 0 v=v(vdd)-0.7-v(sweep)*(v(vdd)-0.95)
ven enx 0 0

.control
set num_threads=1
option method=gear reltol=1e-3
dc vsweep 0 1 0.05
let track = 1000*vecmax(abs(v(xdut.rlow)-v(vcp)))
let vbn_low = vecmin(v(xdut.vbn))
let vbn_high = vecmax(v(xdut.vbn))
echo track_error_mv = $&track
echo vbn_min_v = $&vbn_low
echo vbn_max_v = $&vbn_high
alterparam code=31
reset
dc vsweep 0 1 0.05
let track = 1000*vecmax(abs(v(xdut.rlow)-v(vcp)))
let vbn_low = vecmin(v(xdut.vbn))
let vbn_high = vecmax(v(xdut.vbn))
echo track_error_mv = $&track
echo vbn_min_v = $&vbn_low
echo vbn_max_v = $&vbn_high
.endc
.end
