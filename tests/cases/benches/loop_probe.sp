middlebrook probe against a loop of known gain
* driver: transconductor into ro || co; load: rl || cl, fed back inverted to the driver
.subckt loop vin
g1 0 vbn_amp inp 0 1m
ro vbn_amp 0 100k
co vbn_amp 0 2p
rl vbn 0 10k
cl vbn 0 10p
e1 inp 0 0 vbn 1
.ends loop
xdut 0 loop
vprobe xdut.vbn_amp xdut.vbn dc 0 ac 0
iprobe 0 xdut.vbn dc 0 ac 0
.end
