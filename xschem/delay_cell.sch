v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -900 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -875 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -850 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -825 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -800 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -775 0 0 {name=p6 lab=vss}
C {ipin.sym} -400 -750 0 0 {name=p7 lab=vcp}
C {ipin.sym} -400 -725 0 0 {name=p8 lab=vcp0}
C {ipin.sym} -400 -700 0 0 {name=p9 lab=vcp1}
C {ipin.sym} -400 -675 0 0 {name=p10 lab=vcp2}
C {ipin.sym} -400 -650 0 0 {name=p11 lab=vcp3}
C {ipin.sym} -400 -625 0 0 {name=p12 lab=vcp4}
C {ipin.sym} -400 -600 0 0 {name=p13 lab=tailb}
C {ipin.sym} -400 -575 0 0 {name=p14 lab=tail0}
C {ipin.sym} -400 -550 0 0 {name=p15 lab=tail1}
C {ipin.sym} -400 -525 0 0 {name=p16 lab=tail2}
C {ipin.sym} -400 -500 0 0 {name=p17 lab=tail3}
C {ipin.sym} -400 -475 0 0 {name=p18 lab=tail4}
C {ipin.sym} -400 -450 0 0 {name=p19 lab=on0}
C {ipin.sym} -400 -425 0 0 {name=p20 lab=on1}
C {ipin.sym} -400 -400 0 0 {name=p21 lab=on2}
C {ipin.sym} -400 -375 0 0 {name=p22 lab=on3}
C {ipin.sym} -400 -350 0 0 {name=p23 lab=on4}
C {ipin.sym} -400 -325 0 0 {name=p24 lab=kickp}
C {ipin.sym} -400 -300 0 0 {name=p25 lab=kickn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=m1 l=0.13u w=12.6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 0 -40 0 {lab=inp}
C {lab_pin.sym} -40 0 0 0 {name=l26 sig_type=std_logic lab=inp}
N 20 -30 20 -50 {lab=outp}
C {lab_pin.sym} 20 -50 0 1 {name=l27 sig_type=std_logic lab=outp}
N 20 30 20 60 {lab=tail}
C {lab_pin.sym} 20 60 0 1 {name=l28 sig_type=std_logic lab=tail}
N 20 0 110 0 {lab=vss}
C {lab_pin.sym} 110 0 0 1 {name=l29 sig_type=std_logic lab=vss}
T {pair, minimum length: least gate load on the stage before} -40 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=m2 l=0.13u w=12.6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 0 360 0 {lab=inn}
C {lab_pin.sym} 360 0 0 0 {name=l30 sig_type=std_logic lab=inn}
N 420 -30 420 -50 {lab=outn}
C {lab_pin.sym} 420 -50 0 1 {name=l31 sig_type=std_logic lab=outn}
N 420 30 420 60 {lab=tail}
C {lab_pin.sym} 420 60 0 1 {name=l32 sig_type=std_logic lab=tail}
N 420 0 510 0 {lab=vss}
C {lab_pin.sym} 510 0 0 1 {name=l33 sig_type=std_logic lab=vss}
T {pair, minimum length: least gate load on the stage before} 360 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=tb l=0.3u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 0 760 0 {lab=tailb}
C {lab_pin.sym} 760 0 0 0 {name=l34 sig_type=std_logic lab=tailb}
N 820 -30 820 -50 {lab=tail}
C {lab_pin.sym} 820 -50 0 1 {name=l35 sig_type=std_logic lab=tail}
N 820 30 820 60 {lab=vss}
C {lab_pin.sym} 820 60 0 1 {name=l36 sig_type=std_logic lab=vss}
N 820 0 910 0 {lab=vss}
C {lab_pin.sym} 910 0 0 1 {name=l37 sig_type=std_logic lab=vss}
T {base tail, 24 units of 4/0.3, small vdsat
at the crossing and at a 0.25 V low level} 760 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=lbp l=0.34u w=7.2u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1180 0 1160 0 {lab=vcp}
C {lab_pin.sym} 1160 0 0 0 {name=l38 sig_type=std_logic lab=vcp}
N 1220 -30 1220 -50 {lab=vdd}
C {lab_pin.sym} 1220 -50 0 1 {name=l39 sig_type=std_logic lab=vdd}
N 1220 30 1220 60 {lab=outp}
C {lab_pin.sym} 1220 60 0 1 {name=l40 sig_type=std_logic lab=outp}
N 1220 0 1310 0 {lab=vdd}
C {lab_pin.sym} 1310 0 0 1 {name=l41 sig_type=std_logic lab=vdd}
T {base load, 24 units of 0.3/0.34, the narrowest unit that
stacks; its length sets code 16 at tt near 1.29 GHz} 1160 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=lbn l=0.34u w=7.2u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580 0 1560 0 {lab=vcp}
C {lab_pin.sym} 1560 0 0 0 {name=l42 sig_type=std_logic lab=vcp}
N 1620 -30 1620 -50 {lab=vdd}
C {lab_pin.sym} 1620 -50 0 1 {name=l43 sig_type=std_logic lab=vdd}
N 1620 30 1620 60 {lab=outn}
C {lab_pin.sym} 1620 60 0 1 {name=l44 sig_type=std_logic lab=outn}
N 1620 0 1710 0 {lab=vdd}
C {lab_pin.sym} 1710 0 0 1 {name=l45 sig_type=std_logic lab=vdd}
T {base load, 24 units of 0.3/0.34, the narrowest unit that
stacks; its length sets code 16 at tt near 1.29 GHz} 1560 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=kp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 260 -40 260 {lab=kickp}
C {lab_pin.sym} -40 260 0 0 {name=l46 sig_type=std_logic lab=kickp}
N 20 230 20 210 {lab=outp}
C {lab_pin.sym} 20 210 0 1 {name=l47 sig_type=std_logic lab=outp}
N 20 290 20 320 {lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l48 sig_type=std_logic lab=vss}
N 20 260 110 260 {lab=vss}
C {lab_pin.sym} 110 260 0 1 {name=l49 sig_type=std_logic lab=vss}
T {weak kick, 50 mV off balance} -40 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=kn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 260 360 260 {lab=kickn}
C {lab_pin.sym} 360 260 0 0 {name=l50 sig_type=std_logic lab=kickn}
N 420 230 420 210 {lab=outn}
C {lab_pin.sym} 420 210 0 1 {name=l51 sig_type=std_logic lab=outn}
N 420 290 420 320 {lab=vss}
C {lab_pin.sym} 420 320 0 1 {name=l52 sig_type=std_logic lab=vss}
N 420 260 510 260 {lab=vss}
C {lab_pin.sym} 510 260 0 1 {name=l53 sig_type=std_logic lab=vss}
T {weak kick, 50 mV off balance} 360 330 0 0 0.25 0.25 {}
T {base} -300 440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 520 0 0 {name=dpb l=0.34u w=7.2u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
N 780 520 760 520 {lab=gpb}
C {lab_pin.sym} 760 520 0 0 {name=l54 sig_type=std_logic lab=gpb}
N 820 490 820 470 {lab=vdd}
C {lab_pin.sym} 820 470 0 1 {name=l55 sig_type=std_logic lab=vdd}
N 820 550 820 580 {lab=outp}
C {lab_pin.sym} 820 580 0 1 {name=l56 sig_type=std_logic lab=outp}
N 820 520 910 520 {lab=vdd}
C {lab_pin.sym} 910 520 0 1 {name=l57 sig_type=std_logic lab=vdd}
T {24 units of diode load} 760 590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=sppb l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 520 1160 520 {lab=vdd}
C {lab_pin.sym} 1160 520 0 0 {name=l58 sig_type=std_logic lab=vdd}
N 1220 490 1220 470 {lab=gpb}
C {lab_pin.sym} 1220 470 0 1 {name=l59 sig_type=std_logic lab=gpb}
N 1220 550 1220 580 {lab=outp}
C {lab_pin.sym} 1220 580 0 1 {name=l60 sig_type=std_logic lab=outp}
N 1220 520 1310 520 {lab=vss}
C {lab_pin.sym} 1310 520 0 1 {name=l61 sig_type=std_logic lab=vss}
T {diode switch, the same width a unit, one finger
so that its diode-gate side is one strip} 1160 590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=supb l=0.13u w=3.6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580 520 1560 520 {lab=vdd}
C {lab_pin.sym} 1560 520 0 0 {name=l62 sig_type=std_logic lab=vdd}
N 1620 490 1620 470 {lab=vdd}
C {lab_pin.sym} 1620 470 0 1 {name=l63 sig_type=std_logic lab=vdd}
N 1620 550 1620 580 {lab=gpb}
C {lab_pin.sym} 1620 580 0 1 {name=l64 sig_type=std_logic lab=gpb}
N 1620 520 1710 520 {lab=vdd}
C {lab_pin.sym} 1710 520 0 1 {name=l65 sig_type=std_logic lab=vdd}
T {parks the diode gate at vdd, the same width a unit} 1560 590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 520 0 0 {name=dnb l=0.34u w=7.2u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2380 520 2360 520 {lab=gnb}
C {lab_pin.sym} 2360 520 0 0 {name=l66 sig_type=std_logic lab=gnb}
N 2420 490 2420 470 {lab=vdd}
C {lab_pin.sym} 2420 470 0 1 {name=l67 sig_type=std_logic lab=vdd}
N 2420 550 2420 580 {lab=outn}
C {lab_pin.sym} 2420 580 0 1 {name=l68 sig_type=std_logic lab=outn}
N 2420 520 2510 520 {lab=vdd}
C {lab_pin.sym} 2510 520 0 1 {name=l69 sig_type=std_logic lab=vdd}
T {24 units of diode load} 2360 590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 520 0 0 {name=spnb l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2780 520 2760 520 {lab=vdd}
C {lab_pin.sym} 2760 520 0 0 {name=l70 sig_type=std_logic lab=vdd}
N 2820 490 2820 470 {lab=gnb}
C {lab_pin.sym} 2820 470 0 1 {name=l71 sig_type=std_logic lab=gnb}
N 2820 550 2820 580 {lab=outn}
C {lab_pin.sym} 2820 580 0 1 {name=l72 sig_type=std_logic lab=outn}
N 2820 520 2910 520 {lab=vss}
C {lab_pin.sym} 2910 520 0 1 {name=l73 sig_type=std_logic lab=vss}
T {diode switch, the same width a unit, one finger
so that its diode-gate side is one strip} 2760 590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 520 0 0 {name=sunb l=0.13u w=3.6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3180 520 3160 520 {lab=vdd}
C {lab_pin.sym} 3160 520 0 0 {name=l74 sig_type=std_logic lab=vdd}
N 3220 490 3220 470 {lab=vdd}
C {lab_pin.sym} 3220 470 0 1 {name=l75 sig_type=std_logic lab=vdd}
N 3220 550 3220 580 {lab=gnb}
C {lab_pin.sym} 3220 580 0 1 {name=l76 sig_type=std_logic lab=gnb}
N 3220 520 3310 520 {lab=vdd}
C {lab_pin.sym} 3310 520 0 1 {name=l77 sig_type=std_logic lab=vdd}
T {parks the diode gate at vdd, the same width a unit} 3160 590 0 0 0.25 0.25 {}
T {segment 0} -300 700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=t0 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 780 -40 780 {lab=tail0}
C {lab_pin.sym} -40 780 0 0 {name=l78 sig_type=std_logic lab=tail0}
N 20 750 20 730 {lab=tail}
C {lab_pin.sym} 20 730 0 1 {name=l79 sig_type=std_logic lab=tail}
N 20 810 20 840 {lab=vss}
C {lab_pin.sym} 20 840 0 1 {name=l80 sig_type=std_logic lab=vss}
N 20 780 110 780 {lab=vss}
C {lab_pin.sym} 110 780 0 1 {name=l81 sig_type=std_logic lab=vss}
T {1 unit of tail} -40 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 780 0 0 {name=lp0 l=0.34u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 780 360 780 {lab=vcp0}
C {lab_pin.sym} 360 780 0 0 {name=l82 sig_type=std_logic lab=vcp0}
N 420 750 420 730 {lab=vdd}
C {lab_pin.sym} 420 730 0 1 {name=l83 sig_type=std_logic lab=vdd}
N 420 810 420 840 {lab=outp}
C {lab_pin.sym} 420 840 0 1 {name=l84 sig_type=std_logic lab=outp}
N 420 780 510 780 {lab=vdd}
C {lab_pin.sym} 510 780 0 1 {name=l85 sig_type=std_logic lab=vdd}
T {1 unit of load on vcp0} 360 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 780 0 0 {name=dp0 l=0.34u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 780 780 760 780 {lab=gp0}
C {lab_pin.sym} 760 780 0 0 {name=l86 sig_type=std_logic lab=gp0}
N 820 750 820 730 {lab=vdd}
C {lab_pin.sym} 820 730 0 1 {name=l87 sig_type=std_logic lab=vdd}
N 820 810 820 840 {lab=outp}
C {lab_pin.sym} 820 840 0 1 {name=l88 sig_type=std_logic lab=outp}
N 820 780 910 780 {lab=vdd}
C {lab_pin.sym} 910 780 0 1 {name=l89 sig_type=std_logic lab=vdd}
T {1 unit of diode load} 760 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=spp0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 780 1160 780 {lab=on0}
C {lab_pin.sym} 1160 780 0 0 {name=l90 sig_type=std_logic lab=on0}
N 1220 750 1220 730 {lab=gp0}
C {lab_pin.sym} 1220 730 0 1 {name=l91 sig_type=std_logic lab=gp0}
N 1220 810 1220 840 {lab=outp}
C {lab_pin.sym} 1220 840 0 1 {name=l92 sig_type=std_logic lab=outp}
N 1220 780 1310 780 {lab=vss}
C {lab_pin.sym} 1310 780 0 1 {name=l93 sig_type=std_logic lab=vss}
T {diode switch, the same width a unit, one finger
so that its diode-gate side is one strip} 1160 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 780 0 0 {name=sup0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580 780 1560 780 {lab=on0}
C {lab_pin.sym} 1560 780 0 0 {name=l94 sig_type=std_logic lab=on0}
N 1620 750 1620 730 {lab=vdd}
C {lab_pin.sym} 1620 730 0 1 {name=l95 sig_type=std_logic lab=vdd}
N 1620 810 1620 840 {lab=gp0}
C {lab_pin.sym} 1620 840 0 1 {name=l96 sig_type=std_logic lab=gp0}
N 1620 780 1710 780 {lab=vdd}
C {lab_pin.sym} 1710 780 0 1 {name=l97 sig_type=std_logic lab=vdd}
T {parks the diode gate at vdd, the same width a unit} 1560 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 780 0 0 {name=ln0 l=0.34u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1980 780 1960 780 {lab=vcp0}
C {lab_pin.sym} 1960 780 0 0 {name=l98 sig_type=std_logic lab=vcp0}
N 2020 750 2020 730 {lab=vdd}
C {lab_pin.sym} 2020 730 0 1 {name=l99 sig_type=std_logic lab=vdd}
N 2020 810 2020 840 {lab=outn}
C {lab_pin.sym} 2020 840 0 1 {name=l100 sig_type=std_logic lab=outn}
N 2020 780 2110 780 {lab=vdd}
C {lab_pin.sym} 2110 780 0 1 {name=l101 sig_type=std_logic lab=vdd}
T {1 unit of load on vcp0} 1960 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 780 0 0 {name=dn0 l=0.34u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2380 780 2360 780 {lab=gn0}
C {lab_pin.sym} 2360 780 0 0 {name=l102 sig_type=std_logic lab=gn0}
N 2420 750 2420 730 {lab=vdd}
C {lab_pin.sym} 2420 730 0 1 {name=l103 sig_type=std_logic lab=vdd}
N 2420 810 2420 840 {lab=outn}
C {lab_pin.sym} 2420 840 0 1 {name=l104 sig_type=std_logic lab=outn}
N 2420 780 2510 780 {lab=vdd}
C {lab_pin.sym} 2510 780 0 1 {name=l105 sig_type=std_logic lab=vdd}
T {1 unit of diode load} 2360 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 780 0 0 {name=spn0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2780 780 2760 780 {lab=on0}
C {lab_pin.sym} 2760 780 0 0 {name=l106 sig_type=std_logic lab=on0}
N 2820 750 2820 730 {lab=gn0}
C {lab_pin.sym} 2820 730 0 1 {name=l107 sig_type=std_logic lab=gn0}
N 2820 810 2820 840 {lab=outn}
C {lab_pin.sym} 2820 840 0 1 {name=l108 sig_type=std_logic lab=outn}
N 2820 780 2910 780 {lab=vss}
C {lab_pin.sym} 2910 780 0 1 {name=l109 sig_type=std_logic lab=vss}
T {diode switch, the same width a unit, one finger
so that its diode-gate side is one strip} 2760 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 780 0 0 {name=sun0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3180 780 3160 780 {lab=on0}
C {lab_pin.sym} 3160 780 0 0 {name=l110 sig_type=std_logic lab=on0}
N 3220 750 3220 730 {lab=vdd}
C {lab_pin.sym} 3220 730 0 1 {name=l111 sig_type=std_logic lab=vdd}
N 3220 810 3220 840 {lab=gn0}
C {lab_pin.sym} 3220 840 0 1 {name=l112 sig_type=std_logic lab=gn0}
N 3220 780 3310 780 {lab=vdd}
C {lab_pin.sym} 3310 780 0 1 {name=l113 sig_type=std_logic lab=vdd}
T {parks the diode gate at vdd, the same width a unit} 3160 850 0 0 0.25 0.25 {}
T {segment 1} -300 960 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=t1 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 1040 -40 1040 {lab=tail1}
C {lab_pin.sym} -40 1040 0 0 {name=l114 sig_type=std_logic lab=tail1}
N 20 1010 20 990 {lab=tail}
C {lab_pin.sym} 20 990 0 1 {name=l115 sig_type=std_logic lab=tail}
N 20 1070 20 1100 {lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l116 sig_type=std_logic lab=vss}
N 20 1040 110 1040 {lab=vss}
C {lab_pin.sym} 110 1040 0 1 {name=l117 sig_type=std_logic lab=vss}
T {2 units of tail} -40 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1040 0 0 {name=lp1 l=0.34u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 1040 360 1040 {lab=vcp1}
C {lab_pin.sym} 360 1040 0 0 {name=l118 sig_type=std_logic lab=vcp1}
N 420 1010 420 990 {lab=vdd}
C {lab_pin.sym} 420 990 0 1 {name=l119 sig_type=std_logic lab=vdd}
N 420 1070 420 1100 {lab=outp}
C {lab_pin.sym} 420 1100 0 1 {name=l120 sig_type=std_logic lab=outp}
N 420 1040 510 1040 {lab=vdd}
C {lab_pin.sym} 510 1040 0 1 {name=l121 sig_type=std_logic lab=vdd}
T {2 units of load on vcp1} 360 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1040 0 0 {name=dp1 l=0.34u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 780 1040 760 1040 {lab=gp1}
C {lab_pin.sym} 760 1040 0 0 {name=l122 sig_type=std_logic lab=gp1}
N 820 1010 820 990 {lab=vdd}
C {lab_pin.sym} 820 990 0 1 {name=l123 sig_type=std_logic lab=vdd}
N 820 1070 820 1100 {lab=outp}
C {lab_pin.sym} 820 1100 0 1 {name=l124 sig_type=std_logic lab=outp}
N 820 1040 910 1040 {lab=vdd}
C {lab_pin.sym} 910 1040 0 1 {name=l125 sig_type=std_logic lab=vdd}
T {2 units of diode load} 760 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=spp1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 1040 1160 1040 {lab=on1}
C {lab_pin.sym} 1160 1040 0 0 {name=l126 sig_type=std_logic lab=on1}
N 1220 1010 1220 990 {lab=gp1}
C {lab_pin.sym} 1220 990 0 1 {name=l127 sig_type=std_logic lab=gp1}
N 1220 1070 1220 1100 {lab=outp}
C {lab_pin.sym} 1220 1100 0 1 {name=l128 sig_type=std_logic lab=outp}
N 1220 1040 1310 1040 {lab=vss}
C {lab_pin.sym} 1310 1040 0 1 {name=l129 sig_type=std_logic lab=vss}
T {diode switch, the same width a unit, one finger
so that its diode-gate side is one strip} 1160 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1040 0 0 {name=sup1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580 1040 1560 1040 {lab=on1}
C {lab_pin.sym} 1560 1040 0 0 {name=l130 sig_type=std_logic lab=on1}
N 1620 1010 1620 990 {lab=vdd}
C {lab_pin.sym} 1620 990 0 1 {name=l131 sig_type=std_logic lab=vdd}
N 1620 1070 1620 1100 {lab=gp1}
C {lab_pin.sym} 1620 1100 0 1 {name=l132 sig_type=std_logic lab=gp1}
N 1620 1040 1710 1040 {lab=vdd}
C {lab_pin.sym} 1710 1040 0 1 {name=l133 sig_type=std_logic lab=vdd}
T {parks the diode gate at vdd, the same width a unit} 1560 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1040 0 0 {name=ln1 l=0.34u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1980 1040 1960 1040 {lab=vcp1}
C {lab_pin.sym} 1960 1040 0 0 {name=l134 sig_type=std_logic lab=vcp1}
N 2020 1010 2020 990 {lab=vdd}
C {lab_pin.sym} 2020 990 0 1 {name=l135 sig_type=std_logic lab=vdd}
N 2020 1070 2020 1100 {lab=outn}
C {lab_pin.sym} 2020 1100 0 1 {name=l136 sig_type=std_logic lab=outn}
N 2020 1040 2110 1040 {lab=vdd}
C {lab_pin.sym} 2110 1040 0 1 {name=l137 sig_type=std_logic lab=vdd}
T {2 units of load on vcp1} 1960 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1040 0 0 {name=dn1 l=0.34u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2380 1040 2360 1040 {lab=gn1}
C {lab_pin.sym} 2360 1040 0 0 {name=l138 sig_type=std_logic lab=gn1}
N 2420 1010 2420 990 {lab=vdd}
C {lab_pin.sym} 2420 990 0 1 {name=l139 sig_type=std_logic lab=vdd}
N 2420 1070 2420 1100 {lab=outn}
C {lab_pin.sym} 2420 1100 0 1 {name=l140 sig_type=std_logic lab=outn}
N 2420 1040 2510 1040 {lab=vdd}
C {lab_pin.sym} 2510 1040 0 1 {name=l141 sig_type=std_logic lab=vdd}
T {2 units of diode load} 2360 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1040 0 0 {name=spn1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2780 1040 2760 1040 {lab=on1}
C {lab_pin.sym} 2760 1040 0 0 {name=l142 sig_type=std_logic lab=on1}
N 2820 1010 2820 990 {lab=gn1}
C {lab_pin.sym} 2820 990 0 1 {name=l143 sig_type=std_logic lab=gn1}
N 2820 1070 2820 1100 {lab=outn}
C {lab_pin.sym} 2820 1100 0 1 {name=l144 sig_type=std_logic lab=outn}
N 2820 1040 2910 1040 {lab=vss}
C {lab_pin.sym} 2910 1040 0 1 {name=l145 sig_type=std_logic lab=vss}
T {diode switch, the same width a unit, one finger
so that its diode-gate side is one strip} 2760 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1040 0 0 {name=sun1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3180 1040 3160 1040 {lab=on1}
C {lab_pin.sym} 3160 1040 0 0 {name=l146 sig_type=std_logic lab=on1}
N 3220 1010 3220 990 {lab=vdd}
C {lab_pin.sym} 3220 990 0 1 {name=l147 sig_type=std_logic lab=vdd}
N 3220 1070 3220 1100 {lab=gn1}
C {lab_pin.sym} 3220 1100 0 1 {name=l148 sig_type=std_logic lab=gn1}
N 3220 1040 3310 1040 {lab=vdd}
C {lab_pin.sym} 3310 1040 0 1 {name=l149 sig_type=std_logic lab=vdd}
T {parks the diode gate at vdd, the same width a unit} 3160 1110 0 0 0.25 0.25 {}
T {segment 2} -300 1220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=t2 l=0.3u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 1300 -40 1300 {lab=tail2}
C {lab_pin.sym} -40 1300 0 0 {name=l150 sig_type=std_logic lab=tail2}
N 20 1270 20 1250 {lab=tail}
C {lab_pin.sym} 20 1250 0 1 {name=l151 sig_type=std_logic lab=tail}
N 20 1330 20 1360 {lab=vss}
C {lab_pin.sym} 20 1360 0 1 {name=l152 sig_type=std_logic lab=vss}
N 20 1300 110 1300 {lab=vss}
C {lab_pin.sym} 110 1300 0 1 {name=l153 sig_type=std_logic lab=vss}
T {4 units of tail} -40 1370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1300 0 0 {name=lp2 l=0.34u w=1.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 1300 360 1300 {lab=vcp2}
C {lab_pin.sym} 360 1300 0 0 {name=l154 sig_type=std_logic lab=vcp2}
N 420 1270 420 1250 {lab=vdd}
C {lab_pin.sym} 420 1250 0 1 {name=l155 sig_type=std_logic lab=vdd}
N 420 1330 420 1360 {lab=outp}
C {lab_pin.sym} 420 1360 0 1 {name=l156 sig_type=std_logic lab=outp}
N 420 1300 510 1300 {lab=vdd}
C {lab_pin.sym} 510 1300 0 1 {name=l157 sig_type=std_logic lab=vdd}
T {4 units of load on vcp2} 360 1370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1300 0 0 {name=dp2 l=0.34u w=1.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 780 1300 760 1300 {lab=gp2}
C {lab_pin.sym} 760 1300 0 0 {name=l158 sig_type=std_logic lab=gp2}
N 820 1270 820 1250 {lab=vdd}
C {lab_pin.sym} 820 1250 0 1 {name=l159 sig_type=std_logic lab=vdd}
N 820 1330 820 1360 {lab=outp}
C {lab_pin.sym} 820 1360 0 1 {name=l160 sig_type=std_logic lab=outp}
N 820 1300 910 1300 {lab=vdd}
C {lab_pin.sym} 910 1300 0 1 {name=l161 sig_type=std_logic lab=vdd}
T {4 units of diode load} 760 1370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=spp2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 1300 1160 1300 {lab=on2}
C {lab_pin.sym} 1160 1300 0 0 {name=l162 sig_type=std_logic lab=on2}
N 1220 1270 1220 1250 {lab=gp2}
C {lab_pin.sym} 1220 1250 0 1 {name=l163 sig_type=std_logic lab=gp2}
N 1220 1330 1220 1360 {lab=outp}
C {lab_pin.sym} 1220 1360 0 1 {name=l164 sig_type=std_logic lab=outp}
N 1220 1300 1310 1300 {lab=vss}
C {lab_pin.sym} 1310 1300 0 1 {name=l165 sig_type=std_logic lab=vss}
T {diode switch, the same width a unit, one finger
so that its diode-gate side is one strip} 1160 1370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1300 0 0 {name=sup2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580 1300 1560 1300 {lab=on2}
C {lab_pin.sym} 1560 1300 0 0 {name=l166 sig_type=std_logic lab=on2}
N 1620 1270 1620 1250 {lab=vdd}
C {lab_pin.sym} 1620 1250 0 1 {name=l167 sig_type=std_logic lab=vdd}
N 1620 1330 1620 1360 {lab=gp2}
C {lab_pin.sym} 1620 1360 0 1 {name=l168 sig_type=std_logic lab=gp2}
N 1620 1300 1710 1300 {lab=vdd}
C {lab_pin.sym} 1710 1300 0 1 {name=l169 sig_type=std_logic lab=vdd}
T {parks the diode gate at vdd, the same width a unit} 1560 1370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1300 0 0 {name=ln2 l=0.34u w=1.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1980 1300 1960 1300 {lab=vcp2}
C {lab_pin.sym} 1960 1300 0 0 {name=l170 sig_type=std_logic lab=vcp2}
N 2020 1270 2020 1250 {lab=vdd}
C {lab_pin.sym} 2020 1250 0 1 {name=l171 sig_type=std_logic lab=vdd}
N 2020 1330 2020 1360 {lab=outn}
C {lab_pin.sym} 2020 1360 0 1 {name=l172 sig_type=std_logic lab=outn}
N 2020 1300 2110 1300 {lab=vdd}
C {lab_pin.sym} 2110 1300 0 1 {name=l173 sig_type=std_logic lab=vdd}
T {4 units of load on vcp2} 1960 1370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1300 0 0 {name=dn2 l=0.34u w=1.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2380 1300 2360 1300 {lab=gn2}
C {lab_pin.sym} 2360 1300 0 0 {name=l174 sig_type=std_logic lab=gn2}
N 2420 1270 2420 1250 {lab=vdd}
C {lab_pin.sym} 2420 1250 0 1 {name=l175 sig_type=std_logic lab=vdd}
N 2420 1330 2420 1360 {lab=outn}
C {lab_pin.sym} 2420 1360 0 1 {name=l176 sig_type=std_logic lab=outn}
N 2420 1300 2510 1300 {lab=vdd}
C {lab_pin.sym} 2510 1300 0 1 {name=l177 sig_type=std_logic lab=vdd}
T {4 units of diode load} 2360 1370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1300 0 0 {name=spn2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2780 1300 2760 1300 {lab=on2}
C {lab_pin.sym} 2760 1300 0 0 {name=l178 sig_type=std_logic lab=on2}
N 2820 1270 2820 1250 {lab=gn2}
C {lab_pin.sym} 2820 1250 0 1 {name=l179 sig_type=std_logic lab=gn2}
N 2820 1330 2820 1360 {lab=outn}
C {lab_pin.sym} 2820 1360 0 1 {name=l180 sig_type=std_logic lab=outn}
N 2820 1300 2910 1300 {lab=vss}
C {lab_pin.sym} 2910 1300 0 1 {name=l181 sig_type=std_logic lab=vss}
T {diode switch, the same width a unit, one finger
so that its diode-gate side is one strip} 2760 1370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1300 0 0 {name=sun2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3180 1300 3160 1300 {lab=on2}
C {lab_pin.sym} 3160 1300 0 0 {name=l182 sig_type=std_logic lab=on2}
N 3220 1270 3220 1250 {lab=vdd}
C {lab_pin.sym} 3220 1250 0 1 {name=l183 sig_type=std_logic lab=vdd}
N 3220 1330 3220 1360 {lab=gn2}
C {lab_pin.sym} 3220 1360 0 1 {name=l184 sig_type=std_logic lab=gn2}
N 3220 1300 3310 1300 {lab=vdd}
C {lab_pin.sym} 3310 1300 0 1 {name=l185 sig_type=std_logic lab=vdd}
T {parks the diode gate at vdd, the same width a unit} 3160 1370 0 0 0.25 0.25 {}
T {segment 3} -300 1480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=t3 l=0.3u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 1560 -40 1560 {lab=tail3}
C {lab_pin.sym} -40 1560 0 0 {name=l186 sig_type=std_logic lab=tail3}
N 20 1530 20 1510 {lab=tail}
C {lab_pin.sym} 20 1510 0 1 {name=l187 sig_type=std_logic lab=tail}
N 20 1590 20 1620 {lab=vss}
C {lab_pin.sym} 20 1620 0 1 {name=l188 sig_type=std_logic lab=vss}
N 20 1560 110 1560 {lab=vss}
C {lab_pin.sym} 110 1560 0 1 {name=l189 sig_type=std_logic lab=vss}
T {8 units of tail} -40 1630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1560 0 0 {name=lp3 l=0.34u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 1560 360 1560 {lab=vcp3}
C {lab_pin.sym} 360 1560 0 0 {name=l190 sig_type=std_logic lab=vcp3}
N 420 1530 420 1510 {lab=vdd}
C {lab_pin.sym} 420 1510 0 1 {name=l191 sig_type=std_logic lab=vdd}
N 420 1590 420 1620 {lab=outp}
C {lab_pin.sym} 420 1620 0 1 {name=l192 sig_type=std_logic lab=outp}
N 420 1560 510 1560 {lab=vdd}
C {lab_pin.sym} 510 1560 0 1 {name=l193 sig_type=std_logic lab=vdd}
T {8 units of load on vcp3} 360 1630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1560 0 0 {name=dp3 l=0.34u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 780 1560 760 1560 {lab=gp3}
C {lab_pin.sym} 760 1560 0 0 {name=l194 sig_type=std_logic lab=gp3}
N 820 1530 820 1510 {lab=vdd}
C {lab_pin.sym} 820 1510 0 1 {name=l195 sig_type=std_logic lab=vdd}
N 820 1590 820 1620 {lab=outp}
C {lab_pin.sym} 820 1620 0 1 {name=l196 sig_type=std_logic lab=outp}
N 820 1560 910 1560 {lab=vdd}
C {lab_pin.sym} 910 1560 0 1 {name=l197 sig_type=std_logic lab=vdd}
T {8 units of diode load} 760 1630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1560 0 0 {name=spp3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 1560 1160 1560 {lab=on3}
C {lab_pin.sym} 1160 1560 0 0 {name=l198 sig_type=std_logic lab=on3}
N 1220 1530 1220 1510 {lab=gp3}
C {lab_pin.sym} 1220 1510 0 1 {name=l199 sig_type=std_logic lab=gp3}
N 1220 1590 1220 1620 {lab=outp}
C {lab_pin.sym} 1220 1620 0 1 {name=l200 sig_type=std_logic lab=outp}
N 1220 1560 1310 1560 {lab=vss}
C {lab_pin.sym} 1310 1560 0 1 {name=l201 sig_type=std_logic lab=vss}
T {diode switch, the same width a unit, one finger
so that its diode-gate side is one strip} 1160 1630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1560 0 0 {name=sup3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580 1560 1560 1560 {lab=on3}
C {lab_pin.sym} 1560 1560 0 0 {name=l202 sig_type=std_logic lab=on3}
N 1620 1530 1620 1510 {lab=vdd}
C {lab_pin.sym} 1620 1510 0 1 {name=l203 sig_type=std_logic lab=vdd}
N 1620 1590 1620 1620 {lab=gp3}
C {lab_pin.sym} 1620 1620 0 1 {name=l204 sig_type=std_logic lab=gp3}
N 1620 1560 1710 1560 {lab=vdd}
C {lab_pin.sym} 1710 1560 0 1 {name=l205 sig_type=std_logic lab=vdd}
T {parks the diode gate at vdd, the same width a unit} 1560 1630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1560 0 0 {name=ln3 l=0.34u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1980 1560 1960 1560 {lab=vcp3}
C {lab_pin.sym} 1960 1560 0 0 {name=l206 sig_type=std_logic lab=vcp3}
N 2020 1530 2020 1510 {lab=vdd}
C {lab_pin.sym} 2020 1510 0 1 {name=l207 sig_type=std_logic lab=vdd}
N 2020 1590 2020 1620 {lab=outn}
C {lab_pin.sym} 2020 1620 0 1 {name=l208 sig_type=std_logic lab=outn}
N 2020 1560 2110 1560 {lab=vdd}
C {lab_pin.sym} 2110 1560 0 1 {name=l209 sig_type=std_logic lab=vdd}
T {8 units of load on vcp3} 1960 1630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1560 0 0 {name=dn3 l=0.34u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2380 1560 2360 1560 {lab=gn3}
C {lab_pin.sym} 2360 1560 0 0 {name=l210 sig_type=std_logic lab=gn3}
N 2420 1530 2420 1510 {lab=vdd}
C {lab_pin.sym} 2420 1510 0 1 {name=l211 sig_type=std_logic lab=vdd}
N 2420 1590 2420 1620 {lab=outn}
C {lab_pin.sym} 2420 1620 0 1 {name=l212 sig_type=std_logic lab=outn}
N 2420 1560 2510 1560 {lab=vdd}
C {lab_pin.sym} 2510 1560 0 1 {name=l213 sig_type=std_logic lab=vdd}
T {8 units of diode load} 2360 1630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1560 0 0 {name=spn3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2780 1560 2760 1560 {lab=on3}
C {lab_pin.sym} 2760 1560 0 0 {name=l214 sig_type=std_logic lab=on3}
N 2820 1530 2820 1510 {lab=gn3}
C {lab_pin.sym} 2820 1510 0 1 {name=l215 sig_type=std_logic lab=gn3}
N 2820 1590 2820 1620 {lab=outn}
C {lab_pin.sym} 2820 1620 0 1 {name=l216 sig_type=std_logic lab=outn}
N 2820 1560 2910 1560 {lab=vss}
C {lab_pin.sym} 2910 1560 0 1 {name=l217 sig_type=std_logic lab=vss}
T {diode switch, the same width a unit, one finger
so that its diode-gate side is one strip} 2760 1630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1560 0 0 {name=sun3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3180 1560 3160 1560 {lab=on3}
C {lab_pin.sym} 3160 1560 0 0 {name=l218 sig_type=std_logic lab=on3}
N 3220 1530 3220 1510 {lab=vdd}
C {lab_pin.sym} 3220 1510 0 1 {name=l219 sig_type=std_logic lab=vdd}
N 3220 1590 3220 1620 {lab=gn3}
C {lab_pin.sym} 3220 1620 0 1 {name=l220 sig_type=std_logic lab=gn3}
N 3220 1560 3310 1560 {lab=vdd}
C {lab_pin.sym} 3310 1560 0 1 {name=l221 sig_type=std_logic lab=vdd}
T {parks the diode gate at vdd, the same width a unit} 3160 1630 0 0 0.25 0.25 {}
T {segment 4} -300 1740 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=t4 l=0.3u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 1820 -40 1820 {lab=tail4}
C {lab_pin.sym} -40 1820 0 0 {name=l222 sig_type=std_logic lab=tail4}
N 20 1790 20 1770 {lab=tail}
C {lab_pin.sym} 20 1770 0 1 {name=l223 sig_type=std_logic lab=tail}
N 20 1850 20 1880 {lab=vss}
C {lab_pin.sym} 20 1880 0 1 {name=l224 sig_type=std_logic lab=vss}
N 20 1820 110 1820 {lab=vss}
C {lab_pin.sym} 110 1820 0 1 {name=l225 sig_type=std_logic lab=vss}
T {16 units of tail} -40 1890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1820 0 0 {name=lp4 l=0.34u w=4.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 1820 360 1820 {lab=vcp4}
C {lab_pin.sym} 360 1820 0 0 {name=l226 sig_type=std_logic lab=vcp4}
N 420 1790 420 1770 {lab=vdd}
C {lab_pin.sym} 420 1770 0 1 {name=l227 sig_type=std_logic lab=vdd}
N 420 1850 420 1880 {lab=outp}
C {lab_pin.sym} 420 1880 0 1 {name=l228 sig_type=std_logic lab=outp}
N 420 1820 510 1820 {lab=vdd}
C {lab_pin.sym} 510 1820 0 1 {name=l229 sig_type=std_logic lab=vdd}
T {16 units of load on vcp4} 360 1890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1820 0 0 {name=dp4 l=0.34u w=4.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 780 1820 760 1820 {lab=gp4}
C {lab_pin.sym} 760 1820 0 0 {name=l230 sig_type=std_logic lab=gp4}
N 820 1790 820 1770 {lab=vdd}
C {lab_pin.sym} 820 1770 0 1 {name=l231 sig_type=std_logic lab=vdd}
N 820 1850 820 1880 {lab=outp}
C {lab_pin.sym} 820 1880 0 1 {name=l232 sig_type=std_logic lab=outp}
N 820 1820 910 1820 {lab=vdd}
C {lab_pin.sym} 910 1820 0 1 {name=l233 sig_type=std_logic lab=vdd}
T {16 units of diode load} 760 1890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1820 0 0 {name=spp4 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 1820 1160 1820 {lab=on4}
C {lab_pin.sym} 1160 1820 0 0 {name=l234 sig_type=std_logic lab=on4}
N 1220 1790 1220 1770 {lab=gp4}
C {lab_pin.sym} 1220 1770 0 1 {name=l235 sig_type=std_logic lab=gp4}
N 1220 1850 1220 1880 {lab=outp}
C {lab_pin.sym} 1220 1880 0 1 {name=l236 sig_type=std_logic lab=outp}
N 1220 1820 1310 1820 {lab=vss}
C {lab_pin.sym} 1310 1820 0 1 {name=l237 sig_type=std_logic lab=vss}
T {diode switch, the same width a unit, one finger
so that its diode-gate side is one strip} 1160 1890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1820 0 0 {name=sup4 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580 1820 1560 1820 {lab=on4}
C {lab_pin.sym} 1560 1820 0 0 {name=l238 sig_type=std_logic lab=on4}
N 1620 1790 1620 1770 {lab=vdd}
C {lab_pin.sym} 1620 1770 0 1 {name=l239 sig_type=std_logic lab=vdd}
N 1620 1850 1620 1880 {lab=gp4}
C {lab_pin.sym} 1620 1880 0 1 {name=l240 sig_type=std_logic lab=gp4}
N 1620 1820 1710 1820 {lab=vdd}
C {lab_pin.sym} 1710 1820 0 1 {name=l241 sig_type=std_logic lab=vdd}
T {parks the diode gate at vdd, the same width a unit} 1560 1890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1820 0 0 {name=ln4 l=0.34u w=4.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1980 1820 1960 1820 {lab=vcp4}
C {lab_pin.sym} 1960 1820 0 0 {name=l242 sig_type=std_logic lab=vcp4}
N 2020 1790 2020 1770 {lab=vdd}
C {lab_pin.sym} 2020 1770 0 1 {name=l243 sig_type=std_logic lab=vdd}
N 2020 1850 2020 1880 {lab=outn}
C {lab_pin.sym} 2020 1880 0 1 {name=l244 sig_type=std_logic lab=outn}
N 2020 1820 2110 1820 {lab=vdd}
C {lab_pin.sym} 2110 1820 0 1 {name=l245 sig_type=std_logic lab=vdd}
T {16 units of load on vcp4} 1960 1890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1820 0 0 {name=dn4 l=0.34u w=4.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2380 1820 2360 1820 {lab=gn4}
C {lab_pin.sym} 2360 1820 0 0 {name=l246 sig_type=std_logic lab=gn4}
N 2420 1790 2420 1770 {lab=vdd}
C {lab_pin.sym} 2420 1770 0 1 {name=l247 sig_type=std_logic lab=vdd}
N 2420 1850 2420 1880 {lab=outn}
C {lab_pin.sym} 2420 1880 0 1 {name=l248 sig_type=std_logic lab=outn}
N 2420 1820 2510 1820 {lab=vdd}
C {lab_pin.sym} 2510 1820 0 1 {name=l249 sig_type=std_logic lab=vdd}
T {16 units of diode load} 2360 1890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1820 0 0 {name=spn4 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2780 1820 2760 1820 {lab=on4}
C {lab_pin.sym} 2760 1820 0 0 {name=l250 sig_type=std_logic lab=on4}
N 2820 1790 2820 1770 {lab=gn4}
C {lab_pin.sym} 2820 1770 0 1 {name=l251 sig_type=std_logic lab=gn4}
N 2820 1850 2820 1880 {lab=outn}
C {lab_pin.sym} 2820 1880 0 1 {name=l252 sig_type=std_logic lab=outn}
N 2820 1820 2910 1820 {lab=vss}
C {lab_pin.sym} 2910 1820 0 1 {name=l253 sig_type=std_logic lab=vss}
T {diode switch, the same width a unit, one finger
so that its diode-gate side is one strip} 2760 1890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1820 0 0 {name=sun4 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3180 1820 3160 1820 {lab=on4}
C {lab_pin.sym} 3160 1820 0 0 {name=l254 sig_type=std_logic lab=on4}
N 3220 1790 3220 1770 {lab=vdd}
C {lab_pin.sym} 3220 1770 0 1 {name=l255 sig_type=std_logic lab=vdd}
N 3220 1850 3220 1880 {lab=gn4}
C {lab_pin.sym} 3220 1880 0 1 {name=l256 sig_type=std_logic lab=gn4}
N 3220 1820 3310 1820 {lab=vdd}
C {lab_pin.sym} 3310 1820 0 1 {name=l257 sig_type=std_logic lab=vdd}
T {parks the diode gate at vdd, the same width a unit} 3160 1890 0 0 0.25 0.25 {}
T {generated by xschem/delay_cell.py, edit that script and not this file} 0 -120 0 0 0.3 0.3 {}
