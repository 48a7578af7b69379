.include spice/tauringtrim.spice

.param vc=0.8 code=16 dv=0
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)}

* supply through 1 ohm
vsup vsup 0 {vdd+dv}
rsup vsup vdd 1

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

* bias current into the pin
iib 0 ibias 10u
rib 0 ibias 1meg
cib 0 ibias 0.2p

* code pins from the vdig domain
vcode0 cd0 0 {b0*vdig}
vcode1 cd1 0 {b1*vdig}
vcode2 cd2 0 {b2*vdig}
vcode3 cd3 0 {b3*vdig}
vcode4 cd4 0 {b4*vdig}
rcode0 cd0 code0 1k
rcode1 cd1 code1 1k
rcode2 cd2 code2 1k
rcode3 cd3 code3 1k
rcode4 cd4 code4 1k
ren enx en 1k

xdut vdd 0 vcp ibias en code0 code1 code2 code3 code4 ck tauringtrim

* ck load: a kit flip-flop toggling on its own supply, and wire
vff vff 0 {vdd+dv}
xff ffq ffqn ck ffqn vff vff 0 sg13g2_dfrbp_1
xwire ck 0 cparasitic c=10f
