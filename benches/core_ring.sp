tauringtrim core_ring: the drawn core at code 16 and vc 0.80 v, biased by the replica amplifier
.param vc=0.8

* supply through 1 ohm
vsup vsup 0 {vdd}
rsup vsup vdd 1

* control node through the loop filter's resistance, vc below the vdd pin
vctl vdd vctl {vc}
rctl vctl vcp 2k
cctl vcp 0 2p

* replica amplifier from its schematic, its bias current into the pin
.include build/xschem/replica_amp.spice
* awake, ready output unused
xamp vcp rlow ibias vdd 0 vbn ready vdd 0 replica_amp
iib 0 ibias 10u
rib 0 ibias 1meg
cib 0 ibias 0.2p

* code 16: segment 4 on, the others off
vhigh high 0 {vdd}
rvcp0 high vcp0 1k
rvcp1 high vcp1 1k
rvcp2 high vcp2 1k
rvcp3 high vcp3 1k
rvcp4 vcp vcp4 1k
rrt0 0 rtail0 1k
rrt1 0 rtail1 1k
rrt2 0 rtail2 1k
rrt3 0 rtail3 1k
rrt4 vbn rtail4 1k
rtt0 0 ttail0 1k
rtt1 0 ttail1 1k
rtt2 0 ttail2 1k
rtt3 0 ttail3 1k
rtt4 vbn ttail4 1k
rtb vbn tailb 1k
ron0 0 on0 1k
ron1 0 on1 1k
ron2 0 on2 1k
ron3 0 on3 1k
ron4 high on4 1k
renoff 0 en_off 1k

xcore vcp vcp0 vcp1 vcp2 vcp3 vcp4 vbn rtail0 rtail1 rtail2 rtail3 rtail4 tailb ttail0 ttail1 ttail2 ttail3
+ ttail4 on0 on1 on2 on3 on4 en_off rlow rhigh p1 n1 p2 n2 p3 n3 p4 n4 vdd 0 ring_core

* each stage loaded by the output buffer's input pair
.include build/xschem/buffer_load.spice
xload1 p1 n1 vdd 0 buffer_load
xload2 p2 n2 vdd 0 buffer_load
xload3 p3 n3 vdd 0 buffer_load
xload4 p4 n4 vdd 0 buffer_load

* stage 1 off balance, so the ring starts without relying on numerical noise
.ic v(p1)={vdd-0.2} v(n1)={vdd-0.5}

.control
set num_threads=1
option method=gear reltol=1e-3
save v(p4) v(n4) v(rlow) v(vcp) v(vbn)
tran 10p 8n 0 10p
let ring = v(p4)-v(n4)
meas tran high max ring from=5n to=8n
meas tran low min ring from=5n to=8n
meas tran rlow_v avg v(rlow) from=5n to=8n
meas tran vcp_v avg v(vcp) from=5n to=8n
meas tran vbn_v avg v(vbn) from=5n to=8n
let swing = high-low
let track = 1000*abs(rlow_v-vcp_v)
echo swing_v = $&swing
echo track_error_mv = $&track
echo vbn_v = $&vbn_v
.endc
.end
