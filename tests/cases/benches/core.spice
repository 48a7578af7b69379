.subckt ring_core vcp vbn rlow p4 n4 vdd vss
xreplica vdd vcp rlow rhigh vdd vss delay_cell
xstage1 n4 p4 p1 n1 vdd vss delay_cell
.ends ring_core
