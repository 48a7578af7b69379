.include ring_core.spice

.subckt tauringtrim vdd vss vcp ibias en pwr_on code0 code1 code2 code3 code4 ck

xpins en code0 code1 code2 code3 code4 pwr_on ready en_on en_off kick on0 on1 on2 on3 on4 off0 off1 off2 off3
+ off4 awake asleep vdd vss pin_buffer
xgates vcp vbn en_on en_off awake asleep on0 on1 on2 on3 on4 off0 off1 off2 off3 off4 vcp_int vcp0 vcp1 vcp2
+ vcp3 vcp4 rtail0 rtail1 rtail2 rtail3 rtail4 tailb ttail0 ttail1 ttail2 ttail3 ttail4 vdd vss trim_gates
* the amplifier holds the replica at vcp, or at a quarter of vdd while vcp is below vdd/8
xfloor vcp_int awake asleep ref vdd vss vcp_floor
xamp ref rlow ibias awake asleep vbn ready vdd vss replica_amp
xcore vcp_int vcp0 vcp1 vcp2 vcp3 vcp4 vbn rtail0 rtail1 rtail2 rtail3 rtail4 tailb ttail0 ttail1 ttail2 ttail3
+ ttail4 on0 on1 on2 on3 on4 kick rlow rhigh p1 n1 p2 n2 p3 n3 p4 n4 vdd vss ring_core

* output and equal loading of stages 1 to 3
* stage 2's dummy is turned round so that the heavier input alternates along the ring, since with every
* heavier input on n the ring latched in common mode at start-up
xout p4 n4 en_on en_off vbn ck vdd vss output_buffer
xload1 p1 n1 vdd vss buffer_load
xload2 n2 p2 vdd vss buffer_load
xload3 p3 n3 vdd vss buffer_load

* estimated routing from the gate and pin blocks into the core
xroute_vcp vcp vss cparasitic c=20f
xroute_vcp_int vcp_int vss cparasitic c=20f
xroute_awake awake vss cparasitic c=20f
xroute_asleep asleep vss cparasitic c=20f
xroute_ready ready vss cparasitic c=20f
xroute_vbn vbn vss cparasitic c=20f
xroute_tailb tailb vss cparasitic c=20f
xroute_en_on en_on vss cparasitic c=20f
xroute_en_off en_off vss cparasitic c=20f
xroute_kick kick vss cparasitic c=20f
xroute_vcp0 vcp0 vss cparasitic c=20f
xroute_vcp1 vcp1 vss cparasitic c=20f
xroute_vcp2 vcp2 vss cparasitic c=20f
xroute_vcp3 vcp3 vss cparasitic c=20f
xroute_vcp4 vcp4 vss cparasitic c=20f
xroute_rtail0 rtail0 vss cparasitic c=20f
xroute_rtail1 rtail1 vss cparasitic c=20f
xroute_rtail2 rtail2 vss cparasitic c=20f
xroute_rtail3 rtail3 vss cparasitic c=20f
xroute_rtail4 rtail4 vss cparasitic c=20f
xroute_ttail0 ttail0 vss cparasitic c=20f
xroute_ttail1 ttail1 vss cparasitic c=20f
xroute_ttail2 ttail2 vss cparasitic c=20f
xroute_ttail3 ttail3 vss cparasitic c=20f
xroute_ttail4 ttail4 vss cparasitic c=20f
xroute_on0 on0 vss cparasitic c=20f
xroute_on1 on1 vss cparasitic c=20f
xroute_on2 on2 vss cparasitic c=20f
xroute_on3 on3 vss cparasitic c=20f
xroute_on4 on4 vss cparasitic c=20f
xroute_off0 off0 vss cparasitic c=20f
xroute_off1 off1 vss cparasitic c=20f
xroute_off2 off2 vss cparasitic c=20f
xroute_off3 off3 vss cparasitic c=20f
xroute_off4 off4 vss cparasitic c=20f

* supply decoupling, 20 pF
xdecap vdd vss cap_cmim w=115u l=115u
.ends tauringtrim
