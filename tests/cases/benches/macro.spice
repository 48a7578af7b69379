.include core.spice

.subckt tauringtrim vdd vss vcp ibias en code0 code1 code2 code3 code4 ck
xamp vcp rlow ibias vbn vdd vss replica_amp
xcore vcp vbn rlow p4 n4
+ vdd vss ring_core
xout p4 n4 en_on en_off vbn ck vdd vss output_buffer
xdecap vdd vss cap_cmim w=10u l=10u
.ends tauringtrim
