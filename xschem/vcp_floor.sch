v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=vcp}
C {ipin.sym} -400 -275 0 0 {name=p2 lab=awake}
C {ipin.sym} -400 -250 0 0 {name=p3 lab=asleep}
C {opin.sym} -400 -225 0 0 {name=p4 lab=ref}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -175 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=rung0 model=rhigh w=0.5e-6 l=34e-6 m=1 b=0 body=vss spiceprefix=X}
N 0 -30 0 -50 {lab=tap1}
C {lab_pin.sym} 0 -50 0 1 {name=l7 sig_type=std_logic lab=tap1}
N 0 30 0 50 {lab=vss}
C {lab_pin.sym} 0 50 0 1 {name=l8 sig_type=std_logic lab=vss}
T {equal rungs, 100 kOhm} -40 70 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=rung1 model=rhigh w=0.5e-6 l=34e-6 m=1 b=0 body=vss spiceprefix=X}
N 400 -30 400 -50 {lab=tap2}
C {lab_pin.sym} 400 -50 0 1 {name=l9 sig_type=std_logic lab=tap2}
N 400 30 400 50 {lab=tap1}
C {lab_pin.sym} 400 50 0 1 {name=l10 sig_type=std_logic lab=tap1}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=rung2 model=rhigh w=0.5e-6 l=34e-6 m=1 b=0 body=vss spiceprefix=X}
N 800 -30 800 -50 {lab=tap3}
C {lab_pin.sym} 800 -50 0 1 {name=l11 sig_type=std_logic lab=tap3}
N 800 30 800 50 {lab=tap2}
C {lab_pin.sym} 800 50 0 1 {name=l12 sig_type=std_logic lab=tap2}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=rung3 model=rhigh w=0.5e-6 l=34e-6 m=1 b=0 body=vss spiceprefix=X}
N 1200 -30 1200 -50 {lab=tap4}
C {lab_pin.sym} 1200 -50 0 1 {name=l13 sig_type=std_logic lab=tap4}
N 1200 30 1200 50 {lab=tap3}
C {lab_pin.sym} 1200 50 0 1 {name=l14 sig_type=std_logic lab=tap3}
C {sg13g2_pr/rhigh.sym} 1600 0 0 0 {name=rung4 model=rhigh w=0.5e-6 l=34e-6 m=1 b=0 body=vss spiceprefix=X}
N 1600 -30 1600 -50 {lab=tap5}
C {lab_pin.sym} 1600 -50 0 1 {name=l15 sig_type=std_logic lab=tap5}
N 1600 30 1600 50 {lab=tap4}
C {lab_pin.sym} 1600 50 0 1 {name=l16 sig_type=std_logic lab=tap4}
C {sg13g2_pr/rhigh.sym} 2000 0 0 0 {name=rung5 model=rhigh w=0.5e-6 l=34e-6 m=1 b=0 body=vss spiceprefix=X}
N 2000 -30 2000 -50 {lab=tap6}
C {lab_pin.sym} 2000 -50 0 1 {name=l17 sig_type=std_logic lab=tap6}
N 2000 30 2000 50 {lab=tap5}
C {lab_pin.sym} 2000 50 0 1 {name=l18 sig_type=std_logic lab=tap5}
C {sg13g2_pr/rhigh.sym} 2400 0 0 0 {name=rung6 model=rhigh w=0.5e-6 l=34e-6 m=1 b=0 body=vss spiceprefix=X}
N 2400 -30 2400 -50 {lab=tap7}
C {lab_pin.sym} 2400 -50 0 1 {name=l19 sig_type=std_logic lab=tap7}
N 2400 30 2400 50 {lab=tap6}
C {lab_pin.sym} 2400 50 0 1 {name=l20 sig_type=std_logic lab=tap6}
C {sg13g2_pr/rhigh.sym} 2800 0 0 0 {name=rung7 model=rhigh w=0.5e-6 l=34e-6 m=1 b=0 body=vss spiceprefix=X}
N 2800 -30 2800 -50 {lab=top}
C {lab_pin.sym} 2800 -50 0 1 {name=l21 sig_type=std_logic lab=top}
N 2800 30 2800 50 {lab=tap7}
C {lab_pin.sym} 2800 50 0 1 {name=l22 sig_type=std_logic lab=tap7}
C {sg13g2_pr/cap_cmim.sym} 0 -260 0 0 {name=cdetect model=cap_cmim w=18u l=18u m=6 spiceprefix=X}
N 0 -290 0 -310 {lab=tap1}
C {lab_pin.sym} 0 -310 0 1 {name=l23 sig_type=std_logic lab=tap1}
N 0 -230 0 -210 {lab=vss}
C {lab_pin.sym} 0 -210 0 1 {name=l24 sig_type=std_logic lab=vss}
T {3 pF} -40 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 400 -260 0 0 {name=cmiddle model=cap_cmim w=18u l=18u m=6 spiceprefix=X}
N 400 -290 400 -310 {lab=tap2}
C {lab_pin.sym} 400 -310 0 1 {name=l25 sig_type=std_logic lab=tap2}
N 400 -230 400 -210 {lab=tap1}
C {lab_pin.sym} 400 -210 0 1 {name=l26 sig_type=std_logic lab=tap1}
T {3 pF} 360 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 800 -260 0 0 {name=cupper model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
N 800 -290 800 -310 {lab=top}
C {lab_pin.sym} 800 -310 0 1 {name=l27 sig_type=std_logic lab=top}
N 800 -230 800 -210 {lab=tap2}
C {lab_pin.sym} 800 -210 0 1 {name=l28 sig_type=std_logic lab=tap2}
T {0.5 pF} 760 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -260 0 0 {name=top_on l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1180 -260 1160 -260 {lab=asleep}
C {lab_pin.sym} 1160 -260 0 0 {name=l29 sig_type=std_logic lab=asleep}
N 1220 -290 1220 -310 {lab=vdd}
C {lab_pin.sym} 1220 -310 0 1 {name=l30 sig_type=std_logic lab=vdd}
N 1220 -230 1220 -200 {lab=top}
C {lab_pin.sym} 1220 -200 0 1 {name=l31 sig_type=std_logic lab=top}
N 1220 -260 1310 -260 {lab=vdd}
C {lab_pin.sym} 1310 -260 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {charges the divider at a wake} 1160 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -260 0 0 {name=top_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 -260 1560 -260 {lab=asleep}
C {lab_pin.sym} 1560 -260 0 0 {name=l33 sig_type=std_logic lab=asleep}
N 1620 -290 1620 -310 {lab=top}
C {lab_pin.sym} 1620 -310 0 1 {name=l34 sig_type=std_logic lab=top}
N 1620 -230 1620 -200 {lab=vss}
C {lab_pin.sym} 1620 -200 0 1 {name=l35 sig_type=std_logic lab=vss}
N 1620 -260 1710 -260 {lab=vss}
C {lab_pin.sym} 1710 -260 0 1 {name=l36 sig_type=std_logic lab=vss}
T {empties it in sleep} 1560 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=ctail l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 260 -40 260 {lab=asleep}
C {lab_pin.sym} -40 260 0 0 {name=l37 sig_type=std_logic lab=asleep}
N 20 230 20 210 {lab=vdd}
C {lab_pin.sym} 20 210 0 1 {name=l38 sig_type=std_logic lab=vdd}
N 20 290 20 320 {lab=csrc}
C {lab_pin.sym} 20 320 0 1 {name=l39 sig_type=std_logic lab=csrc}
N 20 260 110 260 {lab=vdd}
C {lab_pin.sym} 110 260 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {long tail, 3 to 4 uA, off in sleep} -40 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 260 0 0 {name=cin l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 260 360 260 {lab=vcp}
C {lab_pin.sym} 360 260 0 0 {name=l41 sig_type=std_logic lab=vcp}
N 420 230 420 210 {lab=csrc}
C {lab_pin.sym} 420 210 0 1 {name=l42 sig_type=std_logic lab=csrc}
N 420 290 420 320 {lab=cdiode}
C {lab_pin.sym} 420 320 0 1 {name=l43 sig_type=std_logic lab=cdiode}
N 420 260 510 260 {lab=csrc}
C {lab_pin.sym} 510 260 0 1 {name=l44 sig_type=std_logic lab=csrc}
T {well on csrc, works at vcp 0 V} 360 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 260 0 0 {name=cref l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 780 260 760 260 {lab=tap1}
C {lab_pin.sym} 760 260 0 0 {name=l45 sig_type=std_logic lab=tap1}
N 820 230 820 210 {lab=csrc}
C {lab_pin.sym} 820 210 0 1 {name=l46 sig_type=std_logic lab=csrc}
N 820 290 820 320 {lab=low_b}
C {lab_pin.sym} 820 320 0 1 {name=l47 sig_type=std_logic lab=low_b}
N 820 260 910 260 {lab=csrc}
C {lab_pin.sym} 910 260 0 1 {name=l48 sig_type=std_logic lab=csrc}
T {as cin} 760 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=cdiode l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 260 1160 260 {lab=cdiode}
C {lab_pin.sym} 1160 260 0 0 {name=l49 sig_type=std_logic lab=cdiode}
N 1220 230 1220 210 {lab=cdiode}
C {lab_pin.sym} 1220 210 0 1 {name=l50 sig_type=std_logic lab=cdiode}
N 1220 290 1220 320 {lab=vss}
C {lab_pin.sym} 1220 320 0 1 {name=l51 sig_type=std_logic lab=vss}
N 1220 260 1310 260 {lab=vss}
C {lab_pin.sym} 1310 260 0 1 {name=l52 sig_type=std_logic lab=vss}
T {mirror load} 1160 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=cmirror l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 260 1560 260 {lab=cdiode}
C {lab_pin.sym} 1560 260 0 0 {name=l53 sig_type=std_logic lab=cdiode}
N 1620 230 1620 210 {lab=low_b}
C {lab_pin.sym} 1620 210 0 1 {name=l54 sig_type=std_logic lab=low_b}
N 1620 290 1620 320 {lab=vss}
C {lab_pin.sym} 1620 320 0 1 {name=l55 sig_type=std_logic lab=vss}
N 1620 260 1710 260 {lab=vss}
C {lab_pin.sym} 1710 260 0 1 {name=l56 sig_type=std_logic lab=vss}
T {as cdiode} 1560 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 260 0 0 {name=csleep l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1980 260 1960 260 {lab=asleep}
C {lab_pin.sym} 1960 260 0 0 {name=l57 sig_type=std_logic lab=asleep}
N 2020 230 2020 210 {lab=low_b}
C {lab_pin.sym} 2020 210 0 1 {name=l58 sig_type=std_logic lab=low_b}
N 2020 290 2020 320 {lab=vss}
C {lab_pin.sym} 2020 320 0 1 {name=l59 sig_type=std_logic lab=vss}
N 2020 260 2110 260 {lab=vss}
C {lab_pin.sym} 2110 260 0 1 {name=l60 sig_type=std_logic lab=vss}
T {flag held in sleep} 1960 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=flag_p l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 520 -40 520 {lab=low_b}
C {lab_pin.sym} -40 520 0 0 {name=l61 sig_type=std_logic lab=low_b}
N 20 490 20 470 {lab=vdd}
C {lab_pin.sym} 20 470 0 1 {name=l62 sig_type=std_logic lab=vdd}
N 20 550 20 580 {lab=low}
C {lab_pin.sym} 20 580 0 1 {name=l63 sig_type=std_logic lab=low}
N 20 520 110 520 {lab=vdd}
C {lab_pin.sym} 110 520 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {weak, off with its gate at csrc} -40 590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 520 0 0 {name=flag_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 520 360 520 {lab=low_b}
C {lab_pin.sym} 360 520 0 0 {name=l65 sig_type=std_logic lab=low_b}
N 420 490 420 470 {lab=low}
C {lab_pin.sym} 420 470 0 1 {name=l66 sig_type=std_logic lab=low}
N 420 550 420 580 {lab=vss}
C {lab_pin.sym} 420 580 0 1 {name=l67 sig_type=std_logic lab=vss}
N 420 520 510 520 {lab=vss}
C {lab_pin.sym} 510 520 0 1 {name=l68 sig_type=std_logic lab=vss}
T {overcomes flag_p} 360 590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 520 0 0 {name=pass_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 780 520 760 520 {lab=low}
C {lab_pin.sym} 760 520 0 0 {name=l69 sig_type=std_logic lab=low}
N 820 490 820 470 {lab=vdd}
C {lab_pin.sym} 820 470 0 1 {name=l70 sig_type=std_logic lab=vdd}
N 820 550 820 580 {lab=high}
C {lab_pin.sym} 820 580 0 1 {name=l71 sig_type=std_logic lab=high}
N 820 520 910 520 {lab=vdd}
C {lab_pin.sym} 910 520 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {plain inverter} 760 590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=pass_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 520 1160 520 {lab=low}
C {lab_pin.sym} 1160 520 0 0 {name=l73 sig_type=std_logic lab=low}
N 1220 490 1220 470 {lab=high}
C {lab_pin.sym} 1220 470 0 1 {name=l74 sig_type=std_logic lab=high}
N 1220 550 1220 580 {lab=vss}
C {lab_pin.sym} 1220 580 0 1 {name=l75 sig_type=std_logic lab=vss}
N 1220 520 1310 520 {lab=vss}
C {lab_pin.sym} 1310 520 0 1 {name=l76 sig_type=std_logic lab=vss}
T {plain inverter} 1160 590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=ttail l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 1040 -40 1040 {lab=asleep}
C {lab_pin.sym} -40 1040 0 0 {name=l77 sig_type=std_logic lab=asleep}
N 20 1010 20 990 {lab=vdd}
C {lab_pin.sym} 20 990 0 1 {name=l78 sig_type=std_logic lab=vdd}
N 20 1070 20 1100 {lab=tsrc}
C {lab_pin.sym} 20 1100 0 1 {name=l79 sig_type=std_logic lab=tsrc}
N 20 1040 110 1040 {lab=vdd}
C {lab_pin.sym} 110 1040 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {long tail, as ctail} -40 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1040 0 0 {name=tin l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 1040 360 1040 {lab=vcp}
C {lab_pin.sym} 360 1040 0 0 {name=l81 sig_type=std_logic lab=vcp}
N 420 1010 420 990 {lab=tsrc}
C {lab_pin.sym} 420 990 0 1 {name=l82 sig_type=std_logic lab=tsrc}
N 420 1070 420 1100 {lab=tdiode}
C {lab_pin.sym} 420 1100 0 1 {name=l83 sig_type=std_logic lab=tdiode}
N 420 1040 510 1040 {lab=tsrc}
C {lab_pin.sym} 510 1040 0 1 {name=l84 sig_type=std_logic lab=tsrc}
T {well on tsrc} 360 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1040 0 0 {name=tref l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 780 1040 760 1040 {lab=tap4}
C {lab_pin.sym} 760 1040 0 0 {name=l85 sig_type=std_logic lab=tap4}
N 820 1010 820 990 {lab=tsrc}
C {lab_pin.sym} 820 990 0 1 {name=l86 sig_type=std_logic lab=tsrc}
N 820 1070 820 1100 {lab=over}
C {lab_pin.sym} 820 1100 0 1 {name=l87 sig_type=std_logic lab=over}
N 820 1040 910 1040 {lab=tsrc}
C {lab_pin.sym} 910 1040 0 1 {name=l88 sig_type=std_logic lab=tsrc}
T {as tin} 760 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=tdiode l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 1040 1160 1040 {lab=tdiode}
C {lab_pin.sym} 1160 1040 0 0 {name=l89 sig_type=std_logic lab=tdiode}
N 1220 1010 1220 990 {lab=tdiode}
C {lab_pin.sym} 1220 990 0 1 {name=l90 sig_type=std_logic lab=tdiode}
N 1220 1070 1220 1100 {lab=vss}
C {lab_pin.sym} 1220 1100 0 1 {name=l91 sig_type=std_logic lab=vss}
N 1220 1040 1310 1040 {lab=vss}
C {lab_pin.sym} 1310 1040 0 1 {name=l92 sig_type=std_logic lab=vss}
T {mirror load} 1160 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1040 0 0 {name=tmirror l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 1040 1560 1040 {lab=tdiode}
C {lab_pin.sym} 1560 1040 0 0 {name=l93 sig_type=std_logic lab=tdiode}
N 1620 1010 1620 990 {lab=over}
C {lab_pin.sym} 1620 990 0 1 {name=l94 sig_type=std_logic lab=over}
N 1620 1070 1620 1100 {lab=vss}
C {lab_pin.sym} 1620 1100 0 1 {name=l95 sig_type=std_logic lab=vss}
N 1620 1040 1710 1040 {lab=vss}
C {lab_pin.sym} 1710 1040 0 1 {name=l96 sig_type=std_logic lab=vss}
T {as tdiode} 1560 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1040 0 0 {name=tsleep l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1980 1040 1960 1040 {lab=asleep}
C {lab_pin.sym} 1960 1040 0 0 {name=l97 sig_type=std_logic lab=asleep}
N 2020 1010 2020 990 {lab=over}
C {lab_pin.sym} 2020 990 0 1 {name=l98 sig_type=std_logic lab=over}
N 2020 1070 2020 1100 {lab=vss}
C {lab_pin.sym} 2020 1100 0 1 {name=l99 sig_type=std_logic lab=vss}
N 2020 1040 2110 1040 {lab=vss}
C {lab_pin.sym} 2110 1040 0 1 {name=l100 sig_type=std_logic lab=vss}
T {no ceiling in sleep} 1960 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=ceil_b_p l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 1300 -40 1300 {lab=over}
C {lab_pin.sym} -40 1300 0 0 {name=l101 sig_type=std_logic lab=over}
N 20 1270 20 1250 {lab=vdd}
C {lab_pin.sym} 20 1250 0 1 {name=l102 sig_type=std_logic lab=vdd}
N 20 1330 20 1360 {lab=ceil_b}
C {lab_pin.sym} 20 1360 0 1 {name=l103 sig_type=std_logic lab=ceil_b}
N 20 1300 110 1300 {lab=vdd}
C {lab_pin.sym} 110 1300 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {weak, off with its gate at tsrc} -40 1370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=ceil_b_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 1300 360 1300 {lab=over}
C {lab_pin.sym} 360 1300 0 0 {name=l105 sig_type=std_logic lab=over}
N 420 1270 420 1250 {lab=ceil_b}
C {lab_pin.sym} 420 1250 0 1 {name=l106 sig_type=std_logic lab=ceil_b}
N 420 1330 420 1360 {lab=vss}
C {lab_pin.sym} 420 1360 0 1 {name=l107 sig_type=std_logic lab=vss}
N 420 1300 510 1300 {lab=vss}
C {lab_pin.sym} 510 1300 0 1 {name=l108 sig_type=std_logic lab=vss}
T {overcomes ceil_b_p} 360 1370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1300 0 0 {name=ceil_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 780 1300 760 1300 {lab=ceil_b}
C {lab_pin.sym} 760 1300 0 0 {name=l109 sig_type=std_logic lab=ceil_b}
N 820 1270 820 1250 {lab=vdd}
C {lab_pin.sym} 820 1250 0 1 {name=l110 sig_type=std_logic lab=vdd}
N 820 1330 820 1360 {lab=ceil}
C {lab_pin.sym} 820 1360 0 1 {name=l111 sig_type=std_logic lab=ceil}
N 820 1300 910 1300 {lab=vdd}
C {lab_pin.sym} 910 1300 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {plain inverter} 760 1370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=ceil_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 1300 1160 1300 {lab=ceil_b}
C {lab_pin.sym} 1160 1300 0 0 {name=l113 sig_type=std_logic lab=ceil_b}
N 1220 1270 1220 1250 {lab=ceil}
C {lab_pin.sym} 1220 1250 0 1 {name=l114 sig_type=std_logic lab=ceil}
N 1220 1330 1220 1360 {lab=vss}
C {lab_pin.sym} 1220 1360 0 1 {name=l115 sig_type=std_logic lab=vss}
N 1220 1300 1310 1300 {lab=vss}
C {lab_pin.sym} 1310 1300 0 1 {name=l116 sig_type=std_logic lab=vss}
T {plain inverter} 1160 1370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1300 0 0 {name=nor_low l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580 1300 1560 1300 {lab=low}
C {lab_pin.sym} 1560 1300 0 0 {name=l117 sig_type=std_logic lab=low}
N 1620 1270 1620 1250 {lab=vdd}
C {lab_pin.sym} 1620 1250 0 1 {name=l118 sig_type=std_logic lab=vdd}
N 1620 1330 1620 1360 {lab=nor_mid}
C {lab_pin.sym} 1620 1360 0 1 {name=l119 sig_type=std_logic lab=nor_mid}
N 1620 1300 1710 1300 {lab=vdd}
C {lab_pin.sym} 1710 1300 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {nor2, stacked pull-up} 1560 1370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1300 0 0 {name=nor_ceil l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1980 1300 1960 1300 {lab=ceil}
C {lab_pin.sym} 1960 1300 0 0 {name=l121 sig_type=std_logic lab=ceil}
N 2020 1270 2020 1250 {lab=nor_mid}
C {lab_pin.sym} 2020 1250 0 1 {name=l122 sig_type=std_logic lab=nor_mid}
N 2020 1330 2020 1360 {lab=inside}
C {lab_pin.sym} 2020 1360 0 1 {name=l123 sig_type=std_logic lab=inside}
N 2020 1300 2110 1300 {lab=vdd}
C {lab_pin.sym} 2110 1300 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {nor2, stacked pull-up} 1960 1370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1300 0 0 {name=nor_low_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2380 1300 2360 1300 {lab=low}
C {lab_pin.sym} 2360 1300 0 0 {name=l125 sig_type=std_logic lab=low}
N 2420 1270 2420 1250 {lab=inside}
C {lab_pin.sym} 2420 1250 0 1 {name=l126 sig_type=std_logic lab=inside}
N 2420 1330 2420 1360 {lab=vss}
C {lab_pin.sym} 2420 1360 0 1 {name=l127 sig_type=std_logic lab=vss}
N 2420 1300 2510 1300 {lab=vss}
C {lab_pin.sym} 2510 1300 0 1 {name=l128 sig_type=std_logic lab=vss}
T {nor2} 2360 1370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1300 0 0 {name=nor_ceil_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2780 1300 2760 1300 {lab=ceil}
C {lab_pin.sym} 2760 1300 0 0 {name=l129 sig_type=std_logic lab=ceil}
N 2820 1270 2820 1250 {lab=inside}
C {lab_pin.sym} 2820 1250 0 1 {name=l130 sig_type=std_logic lab=inside}
N 2820 1330 2820 1360 {lab=vss}
C {lab_pin.sym} 2820 1360 0 1 {name=l131 sig_type=std_logic lab=vss}
N 2820 1300 2910 1300 {lab=vss}
C {lab_pin.sym} 2910 1300 0 1 {name=l132 sig_type=std_logic lab=vss}
T {nor2} 2760 1370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1300 0 0 {name=outside_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3180 1300 3160 1300 {lab=inside}
C {lab_pin.sym} 3160 1300 0 0 {name=l133 sig_type=std_logic lab=inside}
N 3220 1270 3220 1250 {lab=vdd}
C {lab_pin.sym} 3220 1250 0 1 {name=l134 sig_type=std_logic lab=vdd}
N 3220 1330 3220 1360 {lab=outside}
C {lab_pin.sym} 3220 1360 0 1 {name=l135 sig_type=std_logic lab=outside}
N 3220 1300 3310 1300 {lab=vdd}
C {lab_pin.sym} 3310 1300 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {plain inverter} 3160 1370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1300 0 0 {name=outside_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3580 1300 3560 1300 {lab=inside}
C {lab_pin.sym} 3560 1300 0 0 {name=l137 sig_type=std_logic lab=inside}
N 3620 1270 3620 1250 {lab=outside}
C {lab_pin.sym} 3620 1250 0 1 {name=l138 sig_type=std_logic lab=outside}
N 3620 1330 3620 1360 {lab=vss}
C {lab_pin.sym} 3620 1360 0 1 {name=l139 sig_type=std_logic lab=vss}
N 3620 1300 3710 1300 {lab=vss}
C {lab_pin.sym} 3710 1300 0 1 {name=l140 sig_type=std_logic lab=vss}
T {plain inverter} 3560 1370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=vcp_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 780 -40 780 {lab=inside}
C {lab_pin.sym} -40 780 0 0 {name=l141 sig_type=std_logic lab=inside}
N 20 750 20 730 {lab=ref}
C {lab_pin.sym} 20 730 0 1 {name=l142 sig_type=std_logic lab=ref}
N 20 810 20 840 {lab=vcp}
C {lab_pin.sym} 20 840 0 1 {name=l143 sig_type=std_logic lab=vcp}
N 20 780 110 780 {lab=vss}
C {lab_pin.sym} 110 780 0 1 {name=l144 sig_type=std_logic lab=vss}
T {passes vcp in normal operation,
wide, in series with the input gate} -40 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 780 0 0 {name=vcp_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 780 360 780 {lab=outside}
C {lab_pin.sym} 360 780 0 0 {name=l145 sig_type=std_logic lab=outside}
N 420 750 420 730 {lab=vcp}
C {lab_pin.sym} 420 730 0 1 {name=l146 sig_type=std_logic lab=vcp}
N 420 810 420 840 {lab=ref}
C {lab_pin.sym} 420 840 0 1 {name=l147 sig_type=std_logic lab=ref}
N 420 780 510 780 {lab=vdd}
C {lab_pin.sym} 510 780 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {as vcp_n, passes vcp near vdd} 360 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 780 0 0 {name=floor_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 780 760 780 {lab=low}
C {lab_pin.sym} 760 780 0 0 {name=l149 sig_type=std_logic lab=low}
N 820 750 820 730 {lab=ref}
C {lab_pin.sym} 820 730 0 1 {name=l150 sig_type=std_logic lab=ref}
N 820 810 820 840 {lab=tap2}
C {lab_pin.sym} 820 840 0 1 {name=l151 sig_type=std_logic lab=tap2}
N 820 780 910 780 {lab=vss}
C {lab_pin.sym} 910 780 0 1 {name=l152 sig_type=std_logic lab=vss}
T {passes the floor, narrow:
it charges only the input gate} 760 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=floor_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1180 780 1160 780 {lab=high}
C {lab_pin.sym} 1160 780 0 0 {name=l153 sig_type=std_logic lab=high}
N 1220 750 1220 730 {lab=tap2}
C {lab_pin.sym} 1220 730 0 1 {name=l154 sig_type=std_logic lab=tap2}
N 1220 810 1220 840 {lab=ref}
C {lab_pin.sym} 1220 840 0 1 {name=l155 sig_type=std_logic lab=ref}
N 1220 780 1310 780 {lab=vdd}
C {lab_pin.sym} 1310 780 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {as floor_n} 1160 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=ceiling_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 780 1560 780 {lab=ceil}
C {lab_pin.sym} 1560 780 0 0 {name=l157 sig_type=std_logic lab=ceil}
N 1620 750 1620 730 {lab=ref}
C {lab_pin.sym} 1620 730 0 1 {name=l158 sig_type=std_logic lab=ref}
N 1620 810 1620 840 {lab=tap4}
C {lab_pin.sym} 1620 840 0 1 {name=l159 sig_type=std_logic lab=tap4}
N 1620 780 1710 780 {lab=vss}
C {lab_pin.sym} 1710 780 0 1 {name=l160 sig_type=std_logic lab=vss}
T {passes the ceiling, as floor_n} 1560 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 780 0 0 {name=ceiling_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1980 780 1960 780 {lab=ceil_b}
C {lab_pin.sym} 1960 780 0 0 {name=l161 sig_type=std_logic lab=ceil_b}
N 2020 750 2020 730 {lab=tap4}
C {lab_pin.sym} 2020 730 0 1 {name=l162 sig_type=std_logic lab=tap4}
N 2020 810 2020 840 {lab=ref}
C {lab_pin.sym} 2020 840 0 1 {name=l163 sig_type=std_logic lab=ref}
N 2020 780 2110 780 {lab=vdd}
C {lab_pin.sym} 2110 780 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {as ceiling_n} 1960 850 0 0 0.25 0.25 {}
T {generated by xschem/vcp_floor.py, edit that script and not this file} 0 -120 0 0 0.3 0.3 {}
