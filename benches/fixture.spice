.include spice/tauringtrim.spice

.param vc=0.8 code=16 dv=0
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)}

* supply through 1 ohm; with tup > 0, vdd and the vdig domain rise together from 0 V over tup (power-up, run
* with uic), and with tup = 0 they stand from the start. The ramp is a separate source in series, at 0 V
* when unused, because source stepping at the operating point does not scale a pwl source.
.param tup=0
.param s0={tup > 0 ? 0 : 1} tr={max(tup, 1p)}
vsup vsup vsupr {s0*(vdd+dv)}
vsupr vsupr 0 pwl(0 0 {tr} {(1-s0)*(vdd+dv)})
rsup vsup vdd 1
vdigs vdigs vdigr {s0*vdig}
vdigr vdigr 0 pwl(0 0 {tr} {(1-s0)*vdig})

* Vc is referred to the vdd pin. The control source stands on vref, which follows the pin's drop through rsup
* below vsup, so a level of vdd - vc is Vc below the pin. A bench that holds vcp at a fixed level sets sensed=0.
.param sensed=1
esense vref 0 vdd vsup {sensed}

* loop filter node
rctl vctl vcp 2k
cctl vcp 0 2p

* with tied = 1, vcp is held at vctl until 1.5 ns. A free-running ring pulls vcp down by about 1 mV as
* it starts, and the 2 kOhm takes some 30 ns to restore it, so a 2 ns settle read the frequency 0.15%
* high. start-up benches leave tied at 0, because the dip is part of their start.
.param tied=0
vtie tie 0 pwl(0 {tied} 1.5n {tied} 1.6n 0)
stie vctl vcp tie 0 tie_switch
.model tie_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* sleep and wake: with twake = 0, pwr_on follows the vdig domain; with twake > 0 it is low (asleep) until twake
* and then rises in 1 ns. The bias source rises with the supply, or is off in sleep and rises over tbias from
* the wake.
.param twake=0 tbias=100n
.param follow={twake > 0 ? 0 : 1} tw={max(twake, 1p)}
epwr pwra 0 vdigs 0 {follow}
vpwr pwrx pwra pwl(0 0 {tw} 0 {tw+1n} {(1-follow)*vdig})
rpwr pwrx pwr_on 1k

* bias source: 10 uA with 1 MOhm and 0.2 pF of its own, into the pin through vibias, which reads the pin's current
iib_up 0 ibx pwl(0 {s0*follow*10u} {tr} {follow*10u})
iib_wake 0 ibx pwl(0 0 {tw} 0 {tw+tbias} {(1-follow)*10u})
rib 0 ibx 1meg
cib 0 ibx 0.2p
vibias ibx ibias 0

* code pins from the vdig domain
ecode0 cd0 0 vdigs 0 {b0}
ecode1 cd1 0 vdigs 0 {b1}
ecode2 cd2 0 vdigs 0 {b2}
ecode3 cd3 0 vdigs 0 {b3}
ecode4 cd4 0 vdigs 0 {b4}
rcode0 cd0 code0 1k
rcode1 cd1 code1 1k
rcode2 cd2 code2 1k
rcode3 cd3 code3 1k
rcode4 cd4 code4 1k
ren enx en 1k

xdut vdd 0 vcp ibias en pwr_on code0 code1 code2 code3 code4 ck tauringtrim

* ck load: a kit flip-flop toggling on its own supply, and wire
vff vff vffr {s0*(vdd+dv)}
vffr vffr 0 pwl(0 0 {tr} {(1-s0)*(vdd+dv)})
xff ffq ffqn ck ffqn vff vff 0 sg13g2_dfrbp_1
xwire ck 0 cparasitic c=10f
