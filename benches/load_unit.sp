tauringtrim load unit: one diode and one bias pmos of the delay cell at vsg = vsd = 0.80 v
vsup vdd 0 {vdd}
vgate gate 0 {vdd-0.8}
vdrain drain 0 {vdd-0.8}
xbias drain gate vdd vdd sg13_lv_pmos w=0.26u l=0.25u ng=1
xdiode drain drain vdd vdd sg13_lv_pmos w=0.26u l=0.25u ng=1

.control
op
let unit = i(vdrain)*1e6
echo "i_unit_ua = $&unit"
.endc
.end
