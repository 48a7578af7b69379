.subckt ring_core vcp vcp0 vcp1 vcp2 vcp3 vcp4 vbn rtail0 rtail1 rtail2 rtail3 rtail4 tailb ttail0 ttail1 ttail2
+ ttail3 ttail4 on0 on1 on2 on3 on4 en_off rlow rhigh p1 n1 p2 n2 p3 n3 p4 n4 vdd vss

* replica, fully steered, its low side forced to vcp
xreplica vdd vcp rlow rhigh vdd vss vcp vcp0 vcp1 vcp2 vcp3 vcp4 vbn rtail0 rtail1 rtail2 rtail3 rtail4
+ on0 on1 on2 on3 on4 vss vss delay_cell

* ring, stage 4 crossed into stage 1
xstage1 n4 p4 p1 n1 vdd vss vcp vcp0 vcp1 vcp2 vcp3 vcp4 tailb ttail0 ttail1 ttail2 ttail3 ttail4
+ on0 on1 on2 on3 on4 en_off vss delay_cell
xstage2 p1 n1 p2 n2 vdd vss vcp vcp0 vcp1 vcp2 vcp3 vcp4 tailb ttail0 ttail1 ttail2 ttail3 ttail4
+ on0 on1 on2 on3 on4 vss vss delay_cell
xstage3 p2 n2 p3 n3 vdd vss vcp vcp0 vcp1 vcp2 vcp3 vcp4 tailb ttail0 ttail1 ttail2 ttail3 ttail4
+ on0 on1 on2 on3 on4 vss vss delay_cell
xstage4 p3 n3 p4 n4 vdd vss vcp vcp0 vcp1 vcp2 vcp3 vcp4 tailb ttail0 ttail1 ttail2 ttail3 ttail4
+ on0 on1 on2 on3 on4 vss vss delay_cell
.ends ring_core
