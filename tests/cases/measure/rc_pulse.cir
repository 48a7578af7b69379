differential pulse pair through rc, 1.25 ghz
vp inp 0 pulse(0 1.2 0.1n 60p 60p 0.34n 0.8n)
vn inn 0 pulse(1.2 0 0.1n 60p 60p 0.34n 0.8n)
rp inp p 1k
cp p 0 0.1p
rn inn n 1k
cn n 0 0.1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 10n
wrdata rc_pulse.txt v(p) v(n)
.endc
.end
