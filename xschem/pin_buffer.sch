v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=en}
C {ipin.sym} -400 -575 0 0 {name=p2 lab=code0}
C {ipin.sym} -400 -550 0 0 {name=p3 lab=code1}
C {ipin.sym} -400 -525 0 0 {name=p4 lab=code2}
C {ipin.sym} -400 -500 0 0 {name=p5 lab=code3}
C {ipin.sym} -400 -475 0 0 {name=p6 lab=code4}
C {ipin.sym} -400 -450 0 0 {name=p7 lab=pwr_on}
C {ipin.sym} -400 -425 0 0 {name=p8 lab=ready}
C {opin.sym} -400 -400 0 0 {name=p9 lab=en_on}
C {opin.sym} -400 -375 0 0 {name=p10 lab=en_off}
C {opin.sym} -400 -350 0 0 {name=p11 lab=kick}
C {opin.sym} -400 -325 0 0 {name=p12 lab=on0}
C {opin.sym} -400 -300 0 0 {name=p13 lab=on1}
C {opin.sym} -400 -275 0 0 {name=p14 lab=on2}
C {opin.sym} -400 -250 0 0 {name=p15 lab=on3}
C {opin.sym} -400 -225 0 0 {name=p16 lab=on4}
C {opin.sym} -400 -200 0 0 {name=p17 lab=off0}
C {opin.sym} -400 -175 0 0 {name=p18 lab=off1}
C {opin.sym} -400 -150 0 0 {name=p19 lab=off2}
C {opin.sym} -400 -125 0 0 {name=p20 lab=off3}
C {opin.sym} -400 -100 0 0 {name=p21 lab=off4}
C {opin.sym} -400 -75 0 0 {name=p22 lab=awake}
C {opin.sym} -400 -50 0 0 {name=p23 lab=asleep}
C {iopin.sym} -400 -25 0 0 {name=p24 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p25 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=n_en_low l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 0 -40 0 {lab=en}
C {lab_pin.sym} -40 0 0 0 {name=l26 sig_type=std_logic lab=en}
N 20 -30 20 -50 {lab=en_low}
C {lab_pin.sym} 20 -50 0 1 {name=l27 sig_type=std_logic lab=en_low}
N 20 30 20 60 {lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l28 sig_type=std_logic lab=vss}
N 20 0 110 0 {lab=vss}
C {lab_pin.sym} 110 0 0 1 {name=l29 sig_type=std_logic lab=vss}
T {drives the off line} -40 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=p_en_low l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 0 360 0 {lab=en}
C {lab_pin.sym} 360 0 0 0 {name=l30 sig_type=std_logic lab=en}
N 420 -30 420 -50 {lab=vdd}
C {lab_pin.sym} 420 -50 0 1 {name=l31 sig_type=std_logic lab=vdd}
N 420 30 420 60 {lab=en_low}
C {lab_pin.sym} 420 60 0 1 {name=l32 sig_type=std_logic lab=en_low}
N 420 0 510 0 {lab=vdd}
C {lab_pin.sym} 510 0 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {narrow: vsg 0.18 V with vdig 1.08 V} 360 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=n_en_high l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 0 760 0 {lab=en_low}
C {lab_pin.sym} 760 0 0 0 {name=l34 sig_type=std_logic lab=en_low}
N 820 -30 820 -50 {lab=en_high}
C {lab_pin.sym} 820 -50 0 1 {name=l35 sig_type=std_logic lab=en_high}
N 820 30 820 60 {lab=vss}
C {lab_pin.sym} 820 60 0 1 {name=l36 sig_type=std_logic lab=vss}
N 820 0 910 0 {lab=vss}
C {lab_pin.sym} 910 0 0 1 {name=l37 sig_type=std_logic lab=vss}
T {drives the on line} 760 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=p_en_high l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1180 0 1160 0 {lab=en_low}
C {lab_pin.sym} 1160 0 0 0 {name=l38 sig_type=std_logic lab=en_low}
N 1220 -30 1220 -50 {lab=vdd}
C {lab_pin.sym} 1220 -50 0 1 {name=l39 sig_type=std_logic lab=vdd}
N 1220 30 1220 60 {lab=en_high}
C {lab_pin.sym} 1220 60 0 1 {name=l40 sig_type=std_logic lab=en_high}
N 1220 0 1310 0 {lab=vdd}
C {lab_pin.sym} 1310 0 0 1 {name=l41 sig_type=std_logic lab=vdd}
T {drives the on line} 1160 70 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=cw_en_low model=cparasitic C=2f spiceprefix=X}
N 1600 -30 1600 -50 {lab=en_low}
C {lab_pin.sym} 1600 -50 0 1 {name=l42 sig_type=std_logic lab=en_low}
N 1600 30 1600 50 {lab=vss}
C {lab_pin.sym} 1600 50 0 1 {name=l43 sig_type=std_logic lab=vss}
T {estimated wire load} 1560 70 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=cw_en_high model=cparasitic C=2f spiceprefix=X}
N 1800 -30 1800 -50 {lab=en_high}
C {lab_pin.sym} 1800 -50 0 1 {name=l44 sig_type=std_logic lab=en_high}
N 1800 30 1800 50 {lab=vss}
C {lab_pin.sym} 1800 50 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=n_off0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 260 -40 260 {lab=code0}
C {lab_pin.sym} -40 260 0 0 {name=l46 sig_type=std_logic lab=code0}
N 20 230 20 210 {lab=off0}
C {lab_pin.sym} 20 210 0 1 {name=l47 sig_type=std_logic lab=off0}
N 20 290 20 320 {lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l48 sig_type=std_logic lab=vss}
N 20 260 110 260 {lab=vss}
C {lab_pin.sym} 110 260 0 1 {name=l49 sig_type=std_logic lab=vss}
T {drives the off line} -40 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 260 0 0 {name=p_off0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 260 360 260 {lab=code0}
C {lab_pin.sym} 360 260 0 0 {name=l50 sig_type=std_logic lab=code0}
N 420 230 420 210 {lab=vdd}
C {lab_pin.sym} 420 210 0 1 {name=l51 sig_type=std_logic lab=vdd}
N 420 290 420 320 {lab=off0}
C {lab_pin.sym} 420 320 0 1 {name=l52 sig_type=std_logic lab=off0}
N 420 260 510 260 {lab=vdd}
C {lab_pin.sym} 510 260 0 1 {name=l53 sig_type=std_logic lab=vdd}
T {narrow: vsg 0.18 V with vdig 1.08 V} 360 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=n_on0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 260 760 260 {lab=off0}
C {lab_pin.sym} 760 260 0 0 {name=l54 sig_type=std_logic lab=off0}
N 820 230 820 210 {lab=on0}
C {lab_pin.sym} 820 210 0 1 {name=l55 sig_type=std_logic lab=on0}
N 820 290 820 320 {lab=vss}
C {lab_pin.sym} 820 320 0 1 {name=l56 sig_type=std_logic lab=vss}
N 820 260 910 260 {lab=vss}
C {lab_pin.sym} 910 260 0 1 {name=l57 sig_type=std_logic lab=vss}
T {drives the on line} 760 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=p_on0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1180 260 1160 260 {lab=off0}
C {lab_pin.sym} 1160 260 0 0 {name=l58 sig_type=std_logic lab=off0}
N 1220 230 1220 210 {lab=vdd}
C {lab_pin.sym} 1220 210 0 1 {name=l59 sig_type=std_logic lab=vdd}
N 1220 290 1220 320 {lab=on0}
C {lab_pin.sym} 1220 320 0 1 {name=l60 sig_type=std_logic lab=on0}
N 1220 260 1310 260 {lab=vdd}
C {lab_pin.sym} 1310 260 0 1 {name=l61 sig_type=std_logic lab=vdd}
T {drives the on line} 1160 330 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1600 260 0 0 {name=cw_off0 model=cparasitic C=2f spiceprefix=X}
N 1600 230 1600 210 {lab=off0}
C {lab_pin.sym} 1600 210 0 1 {name=l62 sig_type=std_logic lab=off0}
N 1600 290 1600 310 {lab=vss}
C {lab_pin.sym} 1600 310 0 1 {name=l63 sig_type=std_logic lab=vss}
T {estimated wire load} 1560 330 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1800 260 0 0 {name=cw_on0 model=cparasitic C=2f spiceprefix=X}
N 1800 230 1800 210 {lab=on0}
C {lab_pin.sym} 1800 210 0 1 {name=l64 sig_type=std_logic lab=on0}
N 1800 290 1800 310 {lab=vss}
C {lab_pin.sym} 1800 310 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=n_off1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 520 -40 520 {lab=code1}
C {lab_pin.sym} -40 520 0 0 {name=l66 sig_type=std_logic lab=code1}
N 20 490 20 470 {lab=off1}
C {lab_pin.sym} 20 470 0 1 {name=l67 sig_type=std_logic lab=off1}
N 20 550 20 580 {lab=vss}
C {lab_pin.sym} 20 580 0 1 {name=l68 sig_type=std_logic lab=vss}
N 20 520 110 520 {lab=vss}
C {lab_pin.sym} 110 520 0 1 {name=l69 sig_type=std_logic lab=vss}
T {drives the off line} -40 590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 520 0 0 {name=p_off1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 520 360 520 {lab=code1}
C {lab_pin.sym} 360 520 0 0 {name=l70 sig_type=std_logic lab=code1}
N 420 490 420 470 {lab=vdd}
C {lab_pin.sym} 420 470 0 1 {name=l71 sig_type=std_logic lab=vdd}
N 420 550 420 580 {lab=off1}
C {lab_pin.sym} 420 580 0 1 {name=l72 sig_type=std_logic lab=off1}
N 420 520 510 520 {lab=vdd}
C {lab_pin.sym} 510 520 0 1 {name=l73 sig_type=std_logic lab=vdd}
T {narrow: vsg 0.18 V with vdig 1.08 V} 360 590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=n_on1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 520 760 520 {lab=off1}
C {lab_pin.sym} 760 520 0 0 {name=l74 sig_type=std_logic lab=off1}
N 820 490 820 470 {lab=on1}
C {lab_pin.sym} 820 470 0 1 {name=l75 sig_type=std_logic lab=on1}
N 820 550 820 580 {lab=vss}
C {lab_pin.sym} 820 580 0 1 {name=l76 sig_type=std_logic lab=vss}
N 820 520 910 520 {lab=vss}
C {lab_pin.sym} 910 520 0 1 {name=l77 sig_type=std_logic lab=vss}
T {drives the on line} 760 590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=p_on1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1180 520 1160 520 {lab=off1}
C {lab_pin.sym} 1160 520 0 0 {name=l78 sig_type=std_logic lab=off1}
N 1220 490 1220 470 {lab=vdd}
C {lab_pin.sym} 1220 470 0 1 {name=l79 sig_type=std_logic lab=vdd}
N 1220 550 1220 580 {lab=on1}
C {lab_pin.sym} 1220 580 0 1 {name=l80 sig_type=std_logic lab=on1}
N 1220 520 1310 520 {lab=vdd}
C {lab_pin.sym} 1310 520 0 1 {name=l81 sig_type=std_logic lab=vdd}
T {drives the on line} 1160 590 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1600 520 0 0 {name=cw_off1 model=cparasitic C=2f spiceprefix=X}
N 1600 490 1600 470 {lab=off1}
C {lab_pin.sym} 1600 470 0 1 {name=l82 sig_type=std_logic lab=off1}
N 1600 550 1600 570 {lab=vss}
C {lab_pin.sym} 1600 570 0 1 {name=l83 sig_type=std_logic lab=vss}
T {estimated wire load} 1560 590 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1800 520 0 0 {name=cw_on1 model=cparasitic C=2f spiceprefix=X}
N 1800 490 1800 470 {lab=on1}
C {lab_pin.sym} 1800 470 0 1 {name=l84 sig_type=std_logic lab=on1}
N 1800 550 1800 570 {lab=vss}
C {lab_pin.sym} 1800 570 0 1 {name=l85 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=n_off2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 780 -40 780 {lab=code2}
C {lab_pin.sym} -40 780 0 0 {name=l86 sig_type=std_logic lab=code2}
N 20 750 20 730 {lab=off2}
C {lab_pin.sym} 20 730 0 1 {name=l87 sig_type=std_logic lab=off2}
N 20 810 20 840 {lab=vss}
C {lab_pin.sym} 20 840 0 1 {name=l88 sig_type=std_logic lab=vss}
N 20 780 110 780 {lab=vss}
C {lab_pin.sym} 110 780 0 1 {name=l89 sig_type=std_logic lab=vss}
T {drives the off line} -40 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 780 0 0 {name=p_off2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 780 360 780 {lab=code2}
C {lab_pin.sym} 360 780 0 0 {name=l90 sig_type=std_logic lab=code2}
N 420 750 420 730 {lab=vdd}
C {lab_pin.sym} 420 730 0 1 {name=l91 sig_type=std_logic lab=vdd}
N 420 810 420 840 {lab=off2}
C {lab_pin.sym} 420 840 0 1 {name=l92 sig_type=std_logic lab=off2}
N 420 780 510 780 {lab=vdd}
C {lab_pin.sym} 510 780 0 1 {name=l93 sig_type=std_logic lab=vdd}
T {narrow: vsg 0.18 V with vdig 1.08 V} 360 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 780 0 0 {name=n_on2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 780 760 780 {lab=off2}
C {lab_pin.sym} 760 780 0 0 {name=l94 sig_type=std_logic lab=off2}
N 820 750 820 730 {lab=on2}
C {lab_pin.sym} 820 730 0 1 {name=l95 sig_type=std_logic lab=on2}
N 820 810 820 840 {lab=vss}
C {lab_pin.sym} 820 840 0 1 {name=l96 sig_type=std_logic lab=vss}
N 820 780 910 780 {lab=vss}
C {lab_pin.sym} 910 780 0 1 {name=l97 sig_type=std_logic lab=vss}
T {drives the on line} 760 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=p_on2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1180 780 1160 780 {lab=off2}
C {lab_pin.sym} 1160 780 0 0 {name=l98 sig_type=std_logic lab=off2}
N 1220 750 1220 730 {lab=vdd}
C {lab_pin.sym} 1220 730 0 1 {name=l99 sig_type=std_logic lab=vdd}
N 1220 810 1220 840 {lab=on2}
C {lab_pin.sym} 1220 840 0 1 {name=l100 sig_type=std_logic lab=on2}
N 1220 780 1310 780 {lab=vdd}
C {lab_pin.sym} 1310 780 0 1 {name=l101 sig_type=std_logic lab=vdd}
T {drives the on line} 1160 850 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1600 780 0 0 {name=cw_off2 model=cparasitic C=2f spiceprefix=X}
N 1600 750 1600 730 {lab=off2}
C {lab_pin.sym} 1600 730 0 1 {name=l102 sig_type=std_logic lab=off2}
N 1600 810 1600 830 {lab=vss}
C {lab_pin.sym} 1600 830 0 1 {name=l103 sig_type=std_logic lab=vss}
T {estimated wire load} 1560 850 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1800 780 0 0 {name=cw_on2 model=cparasitic C=2f spiceprefix=X}
N 1800 750 1800 730 {lab=on2}
C {lab_pin.sym} 1800 730 0 1 {name=l104 sig_type=std_logic lab=on2}
N 1800 810 1800 830 {lab=vss}
C {lab_pin.sym} 1800 830 0 1 {name=l105 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=n_off3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 1040 -40 1040 {lab=code3}
C {lab_pin.sym} -40 1040 0 0 {name=l106 sig_type=std_logic lab=code3}
N 20 1010 20 990 {lab=off3}
C {lab_pin.sym} 20 990 0 1 {name=l107 sig_type=std_logic lab=off3}
N 20 1070 20 1100 {lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l108 sig_type=std_logic lab=vss}
N 20 1040 110 1040 {lab=vss}
C {lab_pin.sym} 110 1040 0 1 {name=l109 sig_type=std_logic lab=vss}
T {drives the off line} -40 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1040 0 0 {name=p_off3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 1040 360 1040 {lab=code3}
C {lab_pin.sym} 360 1040 0 0 {name=l110 sig_type=std_logic lab=code3}
N 420 1010 420 990 {lab=vdd}
C {lab_pin.sym} 420 990 0 1 {name=l111 sig_type=std_logic lab=vdd}
N 420 1070 420 1100 {lab=off3}
C {lab_pin.sym} 420 1100 0 1 {name=l112 sig_type=std_logic lab=off3}
N 420 1040 510 1040 {lab=vdd}
C {lab_pin.sym} 510 1040 0 1 {name=l113 sig_type=std_logic lab=vdd}
T {narrow: vsg 0.18 V with vdig 1.08 V} 360 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1040 0 0 {name=n_on3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 1040 760 1040 {lab=off3}
C {lab_pin.sym} 760 1040 0 0 {name=l114 sig_type=std_logic lab=off3}
N 820 1010 820 990 {lab=on3}
C {lab_pin.sym} 820 990 0 1 {name=l115 sig_type=std_logic lab=on3}
N 820 1070 820 1100 {lab=vss}
C {lab_pin.sym} 820 1100 0 1 {name=l116 sig_type=std_logic lab=vss}
N 820 1040 910 1040 {lab=vss}
C {lab_pin.sym} 910 1040 0 1 {name=l117 sig_type=std_logic lab=vss}
T {drives the on line} 760 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1040 0 0 {name=p_on3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1180 1040 1160 1040 {lab=off3}
C {lab_pin.sym} 1160 1040 0 0 {name=l118 sig_type=std_logic lab=off3}
N 1220 1010 1220 990 {lab=vdd}
C {lab_pin.sym} 1220 990 0 1 {name=l119 sig_type=std_logic lab=vdd}
N 1220 1070 1220 1100 {lab=on3}
C {lab_pin.sym} 1220 1100 0 1 {name=l120 sig_type=std_logic lab=on3}
N 1220 1040 1310 1040 {lab=vdd}
C {lab_pin.sym} 1310 1040 0 1 {name=l121 sig_type=std_logic lab=vdd}
T {drives the on line} 1160 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1040 0 0 {name=cw_off3 model=cparasitic C=2f spiceprefix=X}
N 1600 1010 1600 990 {lab=off3}
C {lab_pin.sym} 1600 990 0 1 {name=l122 sig_type=std_logic lab=off3}
N 1600 1070 1600 1090 {lab=vss}
C {lab_pin.sym} 1600 1090 0 1 {name=l123 sig_type=std_logic lab=vss}
T {estimated wire load} 1560 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1040 0 0 {name=cw_on3 model=cparasitic C=2f spiceprefix=X}
N 1800 1010 1800 990 {lab=on3}
C {lab_pin.sym} 1800 990 0 1 {name=l124 sig_type=std_logic lab=on3}
N 1800 1070 1800 1090 {lab=vss}
C {lab_pin.sym} 1800 1090 0 1 {name=l125 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=n_off4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 1300 -40 1300 {lab=code4}
C {lab_pin.sym} -40 1300 0 0 {name=l126 sig_type=std_logic lab=code4}
N 20 1270 20 1250 {lab=off4}
C {lab_pin.sym} 20 1250 0 1 {name=l127 sig_type=std_logic lab=off4}
N 20 1330 20 1360 {lab=vss}
C {lab_pin.sym} 20 1360 0 1 {name=l128 sig_type=std_logic lab=vss}
N 20 1300 110 1300 {lab=vss}
C {lab_pin.sym} 110 1300 0 1 {name=l129 sig_type=std_logic lab=vss}
T {drives the off line} -40 1370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1300 0 0 {name=p_off4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 1300 360 1300 {lab=code4}
C {lab_pin.sym} 360 1300 0 0 {name=l130 sig_type=std_logic lab=code4}
N 420 1270 420 1250 {lab=vdd}
C {lab_pin.sym} 420 1250 0 1 {name=l131 sig_type=std_logic lab=vdd}
N 420 1330 420 1360 {lab=off4}
C {lab_pin.sym} 420 1360 0 1 {name=l132 sig_type=std_logic lab=off4}
N 420 1300 510 1300 {lab=vdd}
C {lab_pin.sym} 510 1300 0 1 {name=l133 sig_type=std_logic lab=vdd}
T {narrow: vsg 0.18 V with vdig 1.08 V} 360 1370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=n_on4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 1300 760 1300 {lab=off4}
C {lab_pin.sym} 760 1300 0 0 {name=l134 sig_type=std_logic lab=off4}
N 820 1270 820 1250 {lab=on4}
C {lab_pin.sym} 820 1250 0 1 {name=l135 sig_type=std_logic lab=on4}
N 820 1330 820 1360 {lab=vss}
C {lab_pin.sym} 820 1360 0 1 {name=l136 sig_type=std_logic lab=vss}
N 820 1300 910 1300 {lab=vss}
C {lab_pin.sym} 910 1300 0 1 {name=l137 sig_type=std_logic lab=vss}
T {drives the on line} 760 1370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=p_on4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1180 1300 1160 1300 {lab=off4}
C {lab_pin.sym} 1160 1300 0 0 {name=l138 sig_type=std_logic lab=off4}
N 1220 1270 1220 1250 {lab=vdd}
C {lab_pin.sym} 1220 1250 0 1 {name=l139 sig_type=std_logic lab=vdd}
N 1220 1330 1220 1360 {lab=on4}
C {lab_pin.sym} 1220 1360 0 1 {name=l140 sig_type=std_logic lab=on4}
N 1220 1300 1310 1300 {lab=vdd}
C {lab_pin.sym} 1310 1300 0 1 {name=l141 sig_type=std_logic lab=vdd}
T {drives the on line} 1160 1370 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1300 0 0 {name=cw_off4 model=cparasitic C=2f spiceprefix=X}
N 1600 1270 1600 1250 {lab=off4}
C {lab_pin.sym} 1600 1250 0 1 {name=l142 sig_type=std_logic lab=off4}
N 1600 1330 1600 1350 {lab=vss}
C {lab_pin.sym} 1600 1350 0 1 {name=l143 sig_type=std_logic lab=vss}
T {estimated wire load} 1560 1370 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1300 0 0 {name=cw_on4 model=cparasitic C=2f spiceprefix=X}
N 1800 1270 1800 1250 {lab=on4}
C {lab_pin.sym} 1800 1250 0 1 {name=l144 sig_type=std_logic lab=on4}
N 1800 1330 1800 1350 {lab=vss}
C {lab_pin.sym} 1800 1350 0 1 {name=l145 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=n_asleep l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 1560 -40 1560 {lab=pwr_on}
C {lab_pin.sym} -40 1560 0 0 {name=l146 sig_type=std_logic lab=pwr_on}
N 20 1530 20 1510 {lab=asleep}
C {lab_pin.sym} 20 1510 0 1 {name=l147 sig_type=std_logic lab=asleep}
N 20 1590 20 1620 {lab=vss}
C {lab_pin.sym} 20 1620 0 1 {name=l148 sig_type=std_logic lab=vss}
N 20 1560 110 1560 {lab=vss}
C {lab_pin.sym} 110 1560 0 1 {name=l149 sig_type=std_logic lab=vss}
T {drives the asleep line} -40 1630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1560 0 0 {name=p_asleep l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 1560 360 1560 {lab=pwr_on}
C {lab_pin.sym} 360 1560 0 0 {name=l150 sig_type=std_logic lab=pwr_on}
N 420 1530 420 1510 {lab=vdd}
C {lab_pin.sym} 420 1510 0 1 {name=l151 sig_type=std_logic lab=vdd}
N 420 1590 420 1620 {lab=asleep}
C {lab_pin.sym} 420 1620 0 1 {name=l152 sig_type=std_logic lab=asleep}
N 420 1560 510 1560 {lab=vdd}
C {lab_pin.sym} 510 1560 0 1 {name=l153 sig_type=std_logic lab=vdd}
T {narrow: vsg 0.18 V with vdig 1.08 V} 360 1630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1560 0 0 {name=n_awake l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 1560 760 1560 {lab=asleep}
C {lab_pin.sym} 760 1560 0 0 {name=l154 sig_type=std_logic lab=asleep}
N 820 1530 820 1510 {lab=awake}
C {lab_pin.sym} 820 1510 0 1 {name=l155 sig_type=std_logic lab=awake}
N 820 1590 820 1620 {lab=vss}
C {lab_pin.sym} 820 1620 0 1 {name=l156 sig_type=std_logic lab=vss}
N 820 1560 910 1560 {lab=vss}
C {lab_pin.sym} 910 1560 0 1 {name=l157 sig_type=std_logic lab=vss}
T {drives the awake line} 760 1630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1560 0 0 {name=p_awake l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1180 1560 1160 1560 {lab=asleep}
C {lab_pin.sym} 1160 1560 0 0 {name=l158 sig_type=std_logic lab=asleep}
N 1220 1530 1220 1510 {lab=vdd}
C {lab_pin.sym} 1220 1510 0 1 {name=l159 sig_type=std_logic lab=vdd}
N 1220 1590 1220 1620 {lab=awake}
C {lab_pin.sym} 1220 1620 0 1 {name=l160 sig_type=std_logic lab=awake}
N 1220 1560 1310 1560 {lab=vdd}
C {lab_pin.sym} 1310 1560 0 1 {name=l161 sig_type=std_logic lab=vdd}
T {drives the awake line} 1160 1630 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1560 0 0 {name=cw_asleep model=cparasitic C=2f spiceprefix=X}
N 1600 1530 1600 1510 {lab=asleep}
C {lab_pin.sym} 1600 1510 0 1 {name=l162 sig_type=std_logic lab=asleep}
N 1600 1590 1600 1610 {lab=vss}
C {lab_pin.sym} 1600 1610 0 1 {name=l163 sig_type=std_logic lab=vss}
T {estimated wire load} 1560 1630 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1560 0 0 {name=cw_awake model=cparasitic C=2f spiceprefix=X}
N 1800 1530 1800 1510 {lab=awake}
C {lab_pin.sym} 1800 1510 0 1 {name=l164 sig_type=std_logic lab=awake}
N 1800 1590 1800 1610 {lab=vss}
C {lab_pin.sym} 1800 1610 0 1 {name=l165 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=na_en l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 1820 -40 1820 {lab=en_high}
C {lab_pin.sym} -40 1820 0 0 {name=l166 sig_type=std_logic lab=en_high}
N 20 1790 20 1770 {lab=en_off}
C {lab_pin.sym} 20 1770 0 1 {name=l167 sig_type=std_logic lab=en_off}
N 20 1850 20 1880 {lab=en_mid}
C {lab_pin.sym} 20 1880 0 1 {name=l168 sig_type=std_logic lab=en_mid}
N 20 1820 110 1820 {lab=vss}
C {lab_pin.sym} 110 1820 0 1 {name=l169 sig_type=std_logic lab=vss}
T {nand2, stacked pull-down} -40 1890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1820 0 0 {name=na_ready l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 1820 360 1820 {lab=ready}
C {lab_pin.sym} 360 1820 0 0 {name=l170 sig_type=std_logic lab=ready}
N 420 1790 420 1770 {lab=en_mid}
C {lab_pin.sym} 420 1770 0 1 {name=l171 sig_type=std_logic lab=en_mid}
N 420 1850 420 1880 {lab=vss}
C {lab_pin.sym} 420 1880 0 1 {name=l172 sig_type=std_logic lab=vss}
N 420 1820 510 1820 {lab=vss}
C {lab_pin.sym} 510 1820 0 1 {name=l173 sig_type=std_logic lab=vss}
T {nand2, stacked pull-down} 360 1890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1820 0 0 {name=pa_en l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 780 1820 760 1820 {lab=en_high}
C {lab_pin.sym} 760 1820 0 0 {name=l174 sig_type=std_logic lab=en_high}
N 820 1790 820 1770 {lab=vdd}
C {lab_pin.sym} 820 1770 0 1 {name=l175 sig_type=std_logic lab=vdd}
N 820 1850 820 1880 {lab=en_off}
C {lab_pin.sym} 820 1880 0 1 {name=l176 sig_type=std_logic lab=en_off}
N 820 1820 910 1820 {lab=vdd}
C {lab_pin.sym} 910 1820 0 1 {name=l177 sig_type=std_logic lab=vdd}
T {nand2} 760 1890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1820 0 0 {name=pa_ready l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1180 1820 1160 1820 {lab=ready}
C {lab_pin.sym} 1160 1820 0 0 {name=l178 sig_type=std_logic lab=ready}
N 1220 1790 1220 1770 {lab=vdd}
C {lab_pin.sym} 1220 1770 0 1 {name=l179 sig_type=std_logic lab=vdd}
N 1220 1850 1220 1880 {lab=en_off}
C {lab_pin.sym} 1220 1880 0 1 {name=l180 sig_type=std_logic lab=en_off}
N 1220 1820 1310 1820 {lab=vdd}
C {lab_pin.sym} 1310 1820 0 1 {name=l181 sig_type=std_logic lab=vdd}
T {nand2} 1160 1890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1820 0 0 {name=n_en_on l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 1820 1560 1820 {lab=en_off}
C {lab_pin.sym} 1560 1820 0 0 {name=l182 sig_type=std_logic lab=en_off}
N 1620 1790 1620 1770 {lab=en_on}
C {lab_pin.sym} 1620 1770 0 1 {name=l183 sig_type=std_logic lab=en_on}
N 1620 1850 1620 1880 {lab=vss}
C {lab_pin.sym} 1620 1880 0 1 {name=l184 sig_type=std_logic lab=vss}
N 1620 1820 1710 1820 {lab=vss}
C {lab_pin.sym} 1710 1820 0 1 {name=l185 sig_type=std_logic lab=vss}
T {drives the on line} 1560 1890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1820 0 0 {name=p_en_on l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1980 1820 1960 1820 {lab=en_off}
C {lab_pin.sym} 1960 1820 0 0 {name=l186 sig_type=std_logic lab=en_off}
N 2020 1790 2020 1770 {lab=vdd}
C {lab_pin.sym} 2020 1770 0 1 {name=l187 sig_type=std_logic lab=vdd}
N 2020 1850 2020 1880 {lab=en_on}
C {lab_pin.sym} 2020 1880 0 1 {name=l188 sig_type=std_logic lab=en_on}
N 2020 1820 2110 1820 {lab=vdd}
C {lab_pin.sym} 2110 1820 0 1 {name=l189 sig_type=std_logic lab=vdd}
T {drives the on line} 1960 1890 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1820 0 0 {name=cw_en_off model=cparasitic C=2f spiceprefix=X}
N 2400 1790 2400 1770 {lab=en_off}
C {lab_pin.sym} 2400 1770 0 1 {name=l190 sig_type=std_logic lab=en_off}
N 2400 1850 2400 1870 {lab=vss}
C {lab_pin.sym} 2400 1870 0 1 {name=l191 sig_type=std_logic lab=vss}
T {estimated wire load} 2360 1890 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2600 1820 0 0 {name=cw_en_on model=cparasitic C=2f spiceprefix=X}
N 2600 1790 2600 1770 {lab=en_on}
C {lab_pin.sym} 2600 1770 0 1 {name=l192 sig_type=std_logic lab=en_on}
N 2600 1850 2600 1870 {lab=vss}
C {lab_pin.sym} 2600 1870 0 1 {name=l193 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=n_kick_slow l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 2080 -40 2080 {lab=en_on}
C {lab_pin.sym} -40 2080 0 0 {name=l194 sig_type=std_logic lab=en_on}
N 20 2050 20 2030 {lab=kick_slow}
C {lab_pin.sym} 20 2030 0 1 {name=l195 sig_type=std_logic lab=kick_slow}
N 20 2110 20 2140 {lab=vss}
C {lab_pin.sym} 20 2140 0 1 {name=l196 sig_type=std_logic lab=vss}
N 20 2080 110 2080 {lab=vss}
C {lab_pin.sym} 110 2080 0 1 {name=l197 sig_type=std_logic lab=vss}
T {starved pull-down} -40 2150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2080 0 0 {name=p_kick_slow l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 2080 360 2080 {lab=en_on}
C {lab_pin.sym} 360 2080 0 0 {name=l198 sig_type=std_logic lab=en_on}
N 420 2050 420 2030 {lab=vdd}
C {lab_pin.sym} 420 2030 0 1 {name=l199 sig_type=std_logic lab=vdd}
N 420 2110 420 2140 {lab=kick_slow}
C {lab_pin.sym} 420 2140 0 1 {name=l200 sig_type=std_logic lab=kick_slow}
N 420 2080 510 2080 {lab=vdd}
C {lab_pin.sym} 510 2080 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 800 2080 0 0 {name=cw_kick_slow model=cparasitic C=10f spiceprefix=X}
N 800 2050 800 2030 {lab=kick_slow}
C {lab_pin.sym} 800 2030 0 1 {name=l202 sig_type=std_logic lab=kick_slow}
N 800 2110 800 2130 {lab=vss}
C {lab_pin.sym} 800 2130 0 1 {name=l203 sig_type=std_logic lab=vss}
T {sets the delay with the pull-down} 760 2150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2080 0 0 {name=na_kick l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 2080 1160 2080 {lab=kick_slow}
C {lab_pin.sym} 1160 2080 0 0 {name=l204 sig_type=std_logic lab=kick_slow}
N 1220 2050 1220 2030 {lab=kick_b}
C {lab_pin.sym} 1220 2030 0 1 {name=l205 sig_type=std_logic lab=kick_b}
N 1220 2110 1220 2140 {lab=kick_mid}
C {lab_pin.sym} 1220 2140 0 1 {name=l206 sig_type=std_logic lab=kick_mid}
N 1220 2080 1310 2080 {lab=vss}
C {lab_pin.sym} 1310 2080 0 1 {name=l207 sig_type=std_logic lab=vss}
T {nand2} 1160 2150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2080 0 0 {name=na_kick_awake l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 2080 1560 2080 {lab=awake}
C {lab_pin.sym} 1560 2080 0 0 {name=l208 sig_type=std_logic lab=awake}
N 1620 2050 1620 2030 {lab=kick_mid}
C {lab_pin.sym} 1620 2030 0 1 {name=l209 sig_type=std_logic lab=kick_mid}
N 1620 2110 1620 2140 {lab=vss}
C {lab_pin.sym} 1620 2140 0 1 {name=l210 sig_type=std_logic lab=vss}
N 1620 2080 1710 2080 {lab=vss}
C {lab_pin.sym} 1710 2080 0 1 {name=l211 sig_type=std_logic lab=vss}
T {nand2} 1560 2150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2080 0 0 {name=pa_kick l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1980 2080 1960 2080 {lab=kick_slow}
C {lab_pin.sym} 1960 2080 0 0 {name=l212 sig_type=std_logic lab=kick_slow}
N 2020 2050 2020 2030 {lab=vdd}
C {lab_pin.sym} 2020 2030 0 1 {name=l213 sig_type=std_logic lab=vdd}
N 2020 2110 2020 2140 {lab=kick_b}
C {lab_pin.sym} 2020 2140 0 1 {name=l214 sig_type=std_logic lab=kick_b}
N 2020 2080 2110 2080 {lab=vdd}
C {lab_pin.sym} 2110 2080 0 1 {name=l215 sig_type=std_logic lab=vdd}
T {nand2} 1960 2150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2080 0 0 {name=pa_kick_awake l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2380 2080 2360 2080 {lab=awake}
C {lab_pin.sym} 2360 2080 0 0 {name=l216 sig_type=std_logic lab=awake}
N 2420 2050 2420 2030 {lab=vdd}
C {lab_pin.sym} 2420 2030 0 1 {name=l217 sig_type=std_logic lab=vdd}
N 2420 2110 2420 2140 {lab=kick_b}
C {lab_pin.sym} 2420 2140 0 1 {name=l218 sig_type=std_logic lab=kick_b}
N 2420 2080 2510 2080 {lab=vdd}
C {lab_pin.sym} 2510 2080 0 1 {name=l219 sig_type=std_logic lab=vdd}
T {nand2} 2360 2150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2080 0 0 {name=n_kick l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2780 2080 2760 2080 {lab=kick_b}
C {lab_pin.sym} 2760 2080 0 0 {name=l220 sig_type=std_logic lab=kick_b}
N 2820 2050 2820 2030 {lab=kick}
C {lab_pin.sym} 2820 2030 0 1 {name=l221 sig_type=std_logic lab=kick}
N 2820 2110 2820 2140 {lab=vss}
C {lab_pin.sym} 2820 2140 0 1 {name=l222 sig_type=std_logic lab=vss}
N 2820 2080 2910 2080 {lab=vss}
C {lab_pin.sym} 2910 2080 0 1 {name=l223 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 2080 0 0 {name=p_kick l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3180 2080 3160 2080 {lab=kick_b}
C {lab_pin.sym} 3160 2080 0 0 {name=l224 sig_type=std_logic lab=kick_b}
N 3220 2050 3220 2030 {lab=vdd}
C {lab_pin.sym} 3220 2030 0 1 {name=l225 sig_type=std_logic lab=vdd}
N 3220 2110 3220 2140 {lab=kick}
C {lab_pin.sym} 3220 2140 0 1 {name=l226 sig_type=std_logic lab=kick}
N 3220 2080 3310 2080 {lab=vdd}
C {lab_pin.sym} 3310 2080 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 3600 2080 0 0 {name=cw_kick model=cparasitic C=2f spiceprefix=X}
N 3600 2050 3600 2030 {lab=kick}
C {lab_pin.sym} 3600 2030 0 1 {name=l228 sig_type=std_logic lab=kick}
N 3600 2110 3600 2130 {lab=vss}
C {lab_pin.sym} 3600 2130 0 1 {name=l229 sig_type=std_logic lab=vss}
T {estimated wire load} 3560 2150 0 0 0.25 0.25 {}
T {generated by xschem/pin_buffer.py, edit that script and not this file} 0 -120 0 0 0.3 0.3 {}
