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
T {one unit, 100 kOhm} -40 70 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=rung1 model=rhigh w=0.5e-6 l=34e-6 m=1 b=0 body=vss spiceprefix=X}
N 400 -30 400 -50 {lab=tap2}
C {lab_pin.sym} 400 -50 0 1 {name=l9 sig_type=std_logic lab=tap2}
N 400 30 400 50 {lab=tap1}
C {lab_pin.sym} 400 50 0 1 {name=l10 sig_type=std_logic lab=tap1}
T {one unit} 360 70 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=rung_upper model=rhigh w=0.5e-6 l=204e-6 m=1 b=0 body=vss spiceprefix=X}
N 800 -30 800 -50 {lab=top}
C {lab_pin.sym} 800 -50 0 1 {name=l11 sig_type=std_logic lab=top}
N 800 30 800 50 {lab=tap2}
C {lab_pin.sym} 800 50 0 1 {name=l12 sig_type=std_logic lab=tap2}
T {six units} 760 70 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 -260 0 0 {name=cdetect model=cap_cmim w=18u l=18u m=6 spiceprefix=X}
N 0 -290 0 -310 {lab=tap1}
C {lab_pin.sym} 0 -310 0 1 {name=l13 sig_type=std_logic lab=tap1}
N 0 -230 0 -210 {lab=vss}
C {lab_pin.sym} 0 -210 0 1 {name=l14 sig_type=std_logic lab=vss}
T {3 pF} -40 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 400 -260 0 0 {name=cmiddle model=cap_cmim w=18u l=18u m=6 spiceprefix=X}
N 400 -290 400 -310 {lab=tap2}
C {lab_pin.sym} 400 -310 0 1 {name=l15 sig_type=std_logic lab=tap2}
N 400 -230 400 -210 {lab=tap1}
C {lab_pin.sym} 400 -210 0 1 {name=l16 sig_type=std_logic lab=tap1}
T {3 pF} 360 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 800 -260 0 0 {name=cupper model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
N 800 -290 800 -310 {lab=top}
C {lab_pin.sym} 800 -310 0 1 {name=l17 sig_type=std_logic lab=top}
N 800 -230 800 -210 {lab=tap2}
C {lab_pin.sym} 800 -210 0 1 {name=l18 sig_type=std_logic lab=tap2}
T {0.5 pF} 760 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -260 0 0 {name=top_on l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1180 -260 1160 -260 {lab=asleep}
C {lab_pin.sym} 1160 -260 0 0 {name=l19 sig_type=std_logic lab=asleep}
N 1220 -290 1220 -310 {lab=vdd}
C {lab_pin.sym} 1220 -310 0 1 {name=l20 sig_type=std_logic lab=vdd}
N 1220 -230 1220 -200 {lab=top}
C {lab_pin.sym} 1220 -200 0 1 {name=l21 sig_type=std_logic lab=top}
N 1220 -260 1310 -260 {lab=vdd}
C {lab_pin.sym} 1310 -260 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {charges the divider at a wake} 1160 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -260 0 0 {name=top_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 -260 1560 -260 {lab=asleep}
C {lab_pin.sym} 1560 -260 0 0 {name=l23 sig_type=std_logic lab=asleep}
N 1620 -290 1620 -310 {lab=top}
C {lab_pin.sym} 1620 -310 0 1 {name=l24 sig_type=std_logic lab=top}
N 1620 -230 1620 -200 {lab=vss}
C {lab_pin.sym} 1620 -200 0 1 {name=l25 sig_type=std_logic lab=vss}
N 1620 -260 1710 -260 {lab=vss}
C {lab_pin.sym} 1710 -260 0 1 {name=l26 sig_type=std_logic lab=vss}
T {empties it in sleep} 1560 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=ctail l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 260 -40 260 {lab=asleep}
C {lab_pin.sym} -40 260 0 0 {name=l27 sig_type=std_logic lab=asleep}
N 20 230 20 210 {lab=vdd}
C {lab_pin.sym} 20 210 0 1 {name=l28 sig_type=std_logic lab=vdd}
N 20 290 20 320 {lab=csrc}
C {lab_pin.sym} 20 320 0 1 {name=l29 sig_type=std_logic lab=csrc}
N 20 260 110 260 {lab=vdd}
C {lab_pin.sym} 110 260 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {long tail, 3 to 4 uA, off in sleep} -40 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 260 0 0 {name=cin l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 260 360 260 {lab=vcp}
C {lab_pin.sym} 360 260 0 0 {name=l31 sig_type=std_logic lab=vcp}
N 420 230 420 210 {lab=csrc}
C {lab_pin.sym} 420 210 0 1 {name=l32 sig_type=std_logic lab=csrc}
N 420 290 420 320 {lab=cdiode}
C {lab_pin.sym} 420 320 0 1 {name=l33 sig_type=std_logic lab=cdiode}
N 420 260 510 260 {lab=csrc}
C {lab_pin.sym} 510 260 0 1 {name=l34 sig_type=std_logic lab=csrc}
T {well on csrc, works at vcp 0 V} 360 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 260 0 0 {name=cref l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 780 260 760 260 {lab=tap1}
C {lab_pin.sym} 760 260 0 0 {name=l35 sig_type=std_logic lab=tap1}
N 820 230 820 210 {lab=csrc}
C {lab_pin.sym} 820 210 0 1 {name=l36 sig_type=std_logic lab=csrc}
N 820 290 820 320 {lab=low_b}
C {lab_pin.sym} 820 320 0 1 {name=l37 sig_type=std_logic lab=low_b}
N 820 260 910 260 {lab=csrc}
C {lab_pin.sym} 910 260 0 1 {name=l38 sig_type=std_logic lab=csrc}
T {as cin} 760 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=cdiode l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 260 1160 260 {lab=cdiode}
C {lab_pin.sym} 1160 260 0 0 {name=l39 sig_type=std_logic lab=cdiode}
N 1220 230 1220 210 {lab=cdiode}
C {lab_pin.sym} 1220 210 0 1 {name=l40 sig_type=std_logic lab=cdiode}
N 1220 290 1220 320 {lab=vss}
C {lab_pin.sym} 1220 320 0 1 {name=l41 sig_type=std_logic lab=vss}
N 1220 260 1310 260 {lab=vss}
C {lab_pin.sym} 1310 260 0 1 {name=l42 sig_type=std_logic lab=vss}
T {mirror load} 1160 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=cmirror l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 260 1560 260 {lab=cdiode}
C {lab_pin.sym} 1560 260 0 0 {name=l43 sig_type=std_logic lab=cdiode}
N 1620 230 1620 210 {lab=low_b}
C {lab_pin.sym} 1620 210 0 1 {name=l44 sig_type=std_logic lab=low_b}
N 1620 290 1620 320 {lab=vss}
C {lab_pin.sym} 1620 320 0 1 {name=l45 sig_type=std_logic lab=vss}
N 1620 260 1710 260 {lab=vss}
C {lab_pin.sym} 1710 260 0 1 {name=l46 sig_type=std_logic lab=vss}
T {as cdiode} 1560 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 260 0 0 {name=csleep l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1980 260 1960 260 {lab=asleep}
C {lab_pin.sym} 1960 260 0 0 {name=l47 sig_type=std_logic lab=asleep}
N 2020 230 2020 210 {lab=low_b}
C {lab_pin.sym} 2020 210 0 1 {name=l48 sig_type=std_logic lab=low_b}
N 2020 290 2020 320 {lab=vss}
C {lab_pin.sym} 2020 320 0 1 {name=l49 sig_type=std_logic lab=vss}
N 2020 260 2110 260 {lab=vss}
C {lab_pin.sym} 2110 260 0 1 {name=l50 sig_type=std_logic lab=vss}
T {flag held in sleep} 1960 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=flag_p l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 520 -40 520 {lab=low_b}
C {lab_pin.sym} -40 520 0 0 {name=l51 sig_type=std_logic lab=low_b}
N 20 490 20 470 {lab=vdd}
C {lab_pin.sym} 20 470 0 1 {name=l52 sig_type=std_logic lab=vdd}
N 20 550 20 580 {lab=low}
C {lab_pin.sym} 20 580 0 1 {name=l53 sig_type=std_logic lab=low}
N 20 520 110 520 {lab=vdd}
C {lab_pin.sym} 110 520 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {weak, off with its gate at csrc} -40 590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 520 0 0 {name=flag_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 520 360 520 {lab=low_b}
C {lab_pin.sym} 360 520 0 0 {name=l55 sig_type=std_logic lab=low_b}
N 420 490 420 470 {lab=low}
C {lab_pin.sym} 420 470 0 1 {name=l56 sig_type=std_logic lab=low}
N 420 550 420 580 {lab=vss}
C {lab_pin.sym} 420 580 0 1 {name=l57 sig_type=std_logic lab=vss}
N 420 520 510 520 {lab=vss}
C {lab_pin.sym} 510 520 0 1 {name=l58 sig_type=std_logic lab=vss}
T {overcomes flag_p} 360 590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 520 0 0 {name=pass_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 780 520 760 520 {lab=low}
C {lab_pin.sym} 760 520 0 0 {name=l59 sig_type=std_logic lab=low}
N 820 490 820 470 {lab=vdd}
C {lab_pin.sym} 820 470 0 1 {name=l60 sig_type=std_logic lab=vdd}
N 820 550 820 580 {lab=high}
C {lab_pin.sym} 820 580 0 1 {name=l61 sig_type=std_logic lab=high}
N 820 520 910 520 {lab=vdd}
C {lab_pin.sym} 910 520 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {plain inverter} 760 590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=pass_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 520 1160 520 {lab=low}
C {lab_pin.sym} 1160 520 0 0 {name=l63 sig_type=std_logic lab=low}
N 1220 490 1220 470 {lab=high}
C {lab_pin.sym} 1220 470 0 1 {name=l64 sig_type=std_logic lab=high}
N 1220 550 1220 580 {lab=vss}
C {lab_pin.sym} 1220 580 0 1 {name=l65 sig_type=std_logic lab=vss}
N 1220 520 1310 520 {lab=vss}
C {lab_pin.sym} 1310 520 0 1 {name=l66 sig_type=std_logic lab=vss}
T {plain inverter} 1160 590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=vcp_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 780 -40 780 {lab=high}
C {lab_pin.sym} -40 780 0 0 {name=l67 sig_type=std_logic lab=high}
N 20 750 20 730 {lab=ref}
C {lab_pin.sym} 20 730 0 1 {name=l68 sig_type=std_logic lab=ref}
N 20 810 20 840 {lab=vcp}
C {lab_pin.sym} 20 840 0 1 {name=l69 sig_type=std_logic lab=vcp}
N 20 780 110 780 {lab=vss}
C {lab_pin.sym} 110 780 0 1 {name=l70 sig_type=std_logic lab=vss}
T {passes vcp in normal operation,
wide, in series with the input gate} -40 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 780 0 0 {name=vcp_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 780 360 780 {lab=low}
C {lab_pin.sym} 360 780 0 0 {name=l71 sig_type=std_logic lab=low}
N 420 750 420 730 {lab=vcp}
C {lab_pin.sym} 420 730 0 1 {name=l72 sig_type=std_logic lab=vcp}
N 420 810 420 840 {lab=ref}
C {lab_pin.sym} 420 840 0 1 {name=l73 sig_type=std_logic lab=ref}
N 420 780 510 780 {lab=vdd}
C {lab_pin.sym} 510 780 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {as vcp_n, passes vcp near vdd} 360 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 780 0 0 {name=floor_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 780 760 780 {lab=low}
C {lab_pin.sym} 760 780 0 0 {name=l75 sig_type=std_logic lab=low}
N 820 750 820 730 {lab=ref}
C {lab_pin.sym} 820 730 0 1 {name=l76 sig_type=std_logic lab=ref}
N 820 810 820 840 {lab=tap2}
C {lab_pin.sym} 820 840 0 1 {name=l77 sig_type=std_logic lab=tap2}
N 820 780 910 780 {lab=vss}
C {lab_pin.sym} 910 780 0 1 {name=l78 sig_type=std_logic lab=vss}
T {passes the floor, narrow:
it charges only the input gate} 760 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=floor_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1180 780 1160 780 {lab=high}
C {lab_pin.sym} 1160 780 0 0 {name=l79 sig_type=std_logic lab=high}
N 1220 750 1220 730 {lab=tap2}
C {lab_pin.sym} 1220 730 0 1 {name=l80 sig_type=std_logic lab=tap2}
N 1220 810 1220 840 {lab=ref}
C {lab_pin.sym} 1220 840 0 1 {name=l81 sig_type=std_logic lab=ref}
N 1220 780 1310 780 {lab=vdd}
C {lab_pin.sym} 1310 780 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {as floor_n} 1160 850 0 0 0.25 0.25 {}
T {generated by xschem/vcp_floor.py, edit that script and not this file} 0 -120 0 0 0.3 0.3 {}
