tauringtrim top start: en high and the ring quiet at vcp = vdd - 0.05 V, then vcp falls at 10 mV/ns to vdd - 0.70 V, code 31
.include fixture.spice
.param code=31
vctl vctl vref pwl(0 {vdd+dv-0.05} 1n {vdd+dv-0.05} 66n {vdd+dv-0.7})
ven enx 0 {vdig}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.p4) v(xdut.n4) v(xdut.en_on) v(vcp) v(vdd)
tran 10p 76n 0 10p
wrdata topstart_code31.txt v(xdut.p4) v(xdut.n4) v(xdut.en_on) v(vcp) v(vdd)
.endc
.end
