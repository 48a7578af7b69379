tauringtrim load unit: one diode and one bias pmos of the delay cell at vsg = vsd = 0.80 v

* segment 0 of the netlisted cell is switched off and then on with outp held 0.80 v below vdd, and the
* difference of the two currents is its one bias unit on vcp0 and its one diode unit
vsup vdd 0 {vdd}
vsel sel 0 0
bvcp0 vcp0 0 v={vdd}-0.8*v(sel)
bon0 on0 0 v={vdd}*v(sel)
boff0 off0 0 v={vdd}*(1-v(sel))
vdrain drain 0 {vdd-0.8}
vother other 0 {vdd}

* pair, tails and kick off, every other load on vdd or parked
xcell 0 0 drain other vdd 0 vdd vcp0 vdd vdd vdd vdd 0 0 0 0 0 0 on0 0 0 0 0 off0 vdd vdd vdd vdd 0 0
+ delay_cell

.control
dc vsel 0 1 1
let unit = (i(vdrain)[1]-i(vdrain)[0])*1e6
echo "i_unit_ua = $&unit"
.endc
.end
