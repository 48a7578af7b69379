tauringtrim sleep: the long-sleep state, an operating point with pwr_on low, and 10 ns from it
.include fixture.spice
.param code=0 enable=0 vcptop=0 twake=1 sensed={vcptop}
vctl vctl vref {vcptop*(vdd+dv-0.7)}
ven enx 0 {enable*vdig}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsup) i(vibias) i(vctl) v(ck) v(ibias)

alterparam enable=0
alterparam code=0
alterparam vcptop=0
reset
tran 100p 10n 0 1n
wrdata sleep_en0_code0_vcp0.txt i(vsup) i(vibias) i(vctl) v(ck) v(ibias)
option rshunt=1e14
tran 100p 10n 0 1n
wrdata sleep_en0_code0_vcp0_shunt.txt i(vsup) i(vibias) i(vctl) v(ck) v(ibias)

alterparam enable=0
alterparam code=0
alterparam vcptop=1
reset
tran 100p 10n 0 1n
wrdata sleep_en0_code0_vctop.txt i(vsup) i(vibias) i(vctl) v(ck) v(ibias)
option rshunt=1e14
tran 100p 10n 0 1n
wrdata sleep_en0_code0_vctop_shunt.txt i(vsup) i(vibias) i(vctl) v(ck) v(ibias)

alterparam enable=0
alterparam code=31
alterparam vcptop=0
reset
tran 100p 10n 0 1n
wrdata sleep_en0_code31_vcp0.txt i(vsup) i(vibias) i(vctl) v(ck) v(ibias)
option rshunt=1e14
tran 100p 10n 0 1n
wrdata sleep_en0_code31_vcp0_shunt.txt i(vsup) i(vibias) i(vctl) v(ck) v(ibias)

alterparam enable=0
alterparam code=31
alterparam vcptop=1
reset
tran 100p 10n 0 1n
wrdata sleep_en0_code31_vctop.txt i(vsup) i(vibias) i(vctl) v(ck) v(ibias)
option rshunt=1e14
tran 100p 10n 0 1n
wrdata sleep_en0_code31_vctop_shunt.txt i(vsup) i(vibias) i(vctl) v(ck) v(ibias)

alterparam enable=1
alterparam code=0
alterparam vcptop=0
reset
tran 100p 10n 0 1n
wrdata sleep_en1_code0_vcp0.txt i(vsup) i(vibias) i(vctl) v(ck) v(ibias)
option rshunt=1e14
tran 100p 10n 0 1n
wrdata sleep_en1_code0_vcp0_shunt.txt i(vsup) i(vibias) i(vctl) v(ck) v(ibias)

alterparam enable=1
alterparam code=0
alterparam vcptop=1
reset
tran 100p 10n 0 1n
wrdata sleep_en1_code0_vctop.txt i(vsup) i(vibias) i(vctl) v(ck) v(ibias)
option rshunt=1e14
tran 100p 10n 0 1n
wrdata sleep_en1_code0_vctop_shunt.txt i(vsup) i(vibias) i(vctl) v(ck) v(ibias)

alterparam enable=1
alterparam code=31
alterparam vcptop=0
reset
tran 100p 10n 0 1n
wrdata sleep_en1_code31_vcp0.txt i(vsup) i(vibias) i(vctl) v(ck) v(ibias)
option rshunt=1e14
tran 100p 10n 0 1n
wrdata sleep_en1_code31_vcp0_shunt.txt i(vsup) i(vibias) i(vctl) v(ck) v(ibias)

alterparam enable=1
alterparam code=31
alterparam vcptop=1
reset
tran 100p 10n 0 1n
wrdata sleep_en1_code31_vctop.txt i(vsup) i(vibias) i(vctl) v(ck) v(ibias)
option rshunt=1e14
tran 100p 10n 0 1n
wrdata sleep_en1_code31_vctop_shunt.txt i(vsup) i(vibias) i(vctl) v(ck) v(ibias)
.endc
.end
