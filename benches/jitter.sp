tauringtrim jitter: .noise of a loaded cell held at its crossing, and the ring at code 16, vc 0.80 v
.include fixture.spice
.param code=16 vc=0.8

vctl vctl vref {vdd-vc}
ven enx 0 {vdig}

* ready and kick held where they stand with en high, as a fixed start for the operating point
vready xdut.ready 0 {vdd+dv}
vkick xdut.kick 0 0
.ic v(xdut.p1)={vdd-0.2} v(xdut.n1)={vdd-0.5}

* a twin with inputs tied to outputs finds the crossing level; a low-pass brings it to the cell
* with no ac, so only the cell under test and its loads make noise at its outputs
xtwin hp hn hp hn vdd 0 vcp xdut.vcp0 xdut.vcp1 xdut.vcp2 xdut.vcp3 xdut.vcp4 xdut.tailb
+ xdut.ttail0 xdut.ttail1 xdut.ttail2 xdut.ttail3 xdut.ttail4 xdut.on0 xdut.on1 xdut.on2 xdut.on3 xdut.on4 0 0 delay_cell
rholdp hp ip 1
rholdn hn in 1
choldp ip 0 1
choldn in 0 1
xcell ip in op on vdd 0 vcp xdut.vcp0 xdut.vcp1 xdut.vcp2 xdut.vcp3 xdut.vcp4 xdut.tailb
+ xdut.ttail0 xdut.ttail1 xdut.ttail2 xdut.ttail3 xdut.ttail4 xdut.on0 xdut.on1 xdut.on2 xdut.on3 xdut.on4 0 0 delay_cell
xnext op on np nn vdd 0 vcp xdut.vcp0 xdut.vcp1 xdut.vcp2 xdut.vcp3 xdut.vcp4 xdut.tailb
+ xdut.ttail0 xdut.ttail1 xdut.ttail2 xdut.ttail3 xdut.ttail4 xdut.on0 xdut.on1 xdut.on2 xdut.on3 xdut.on4 0 0 delay_cell
xload op on vdd 0 buffer_load

* each cell's output wire as drawn, which its schematic lacks: the first three ring nets of the extraction,
* with the ports it has no use for on ground
.include spice/core_wires.spice
xwires hp hn op on np nn 0 0 0 0 0 core_wires

* reference source for .noise, connected to nothing that matters
vnref nref 0 dc 0 ac 1
rnref nref 0 1k

.control
set num_threads=1
option method=gear reltol=1e-4
set wr_singlescale
set wr_vecnames
noise v(op,on) vnref dec 20 100k 20g
setplot noise1
wrdata jitter_noise.txt onoise_spectrum
save v(xdut.p4) v(xdut.n4)
tran 5p 7n 0 5p
wrdata jitter_ring.txt v(xdut.p4) v(xdut.n4)
.endc
.end
