tauringtrim restart: en rises at 1 ns and falls at 9 ns, rises again 2 ns later, falls after a window and rises again 10 ns later, code 16, vc 0.80 v
.include fixture.spice
.param code=16 vc=0.8 window=13n

vctl vctl vref {vdd-vc}
ven enx 0 pwl(0 0 1n 0 1.1n {vdig} 9n {vdig} 9.1n 0 11n 0 11.1n {vdig} {11n+window} {vdig} {11.1n+window} 0
+ {21n+window} 0 {21.1n+window} {vdig})

.control
set num_threads=1
option method=gear reltol=1e-3
set wr_singlescale
set wr_vecnames
save v(xdut.p4) v(xdut.n4) v(enx) v(xdut.en_on) v(xdut.vbn)

* a 13 ns window after each rise, or 23 ns where the ring is not yet steady at the end of one, so that a start
* up to the 20 ns limit is still measured
tran 10p 47n 0 10p
let vd = v(xdut.p4) - v(xdut.n4)
meas tran early1 pp vd from=20n to=22n
meas tran late1 pp vd from=22n to=24n
meas tran early2 pp vd from=43n to=45n
meas tran late2 pp vd from=45n to=47n
if (late1 < 0.3) | (late1 > 1.05*early1) | (late2 < 0.3) | (late2 > 1.05*early2)
  alterparam window=23n
  reset
  tran 10p 67n 0 10p
end
wrdata restart.txt v(xdut.p4) v(xdut.n4) v(enx) v(xdut.en_on) v(xdut.vbn)
.endc
.end
