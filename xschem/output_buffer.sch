v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {p side diode, mirrored onto single} -60 -420 0 0 0.4 0.4 {}
T {input pair} -60 -120 0 0 0.4 0.4 {}
T {tail on vbn while enabled} -660 180 0 0 0.4 0.4 {}
T {held low while en_on is low} 840 -120 0 0 0.4 0.4 {}
C {ipin.sym} -600 -500 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -475 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 -450 0 0 {name=p3 lab=en_on}
C {ipin.sym} -600 -425 0 0 {name=p4 lab=en_off}
C {ipin.sym} -600 -400 0 0 {name=p5 lab=vbn}
C {opin.sym} -600 -375 0 0 {name=p6 lab=ck}
C {iopin.sym} -600 -350 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -325 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=mirror_in l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 -300 -40 -300 {lab=mirror_p}
C {lab_pin.sym} -40 -300 0 0 {name=l1 sig_type=std_logic lab=mirror_p}
N 20 -330 20 -350 {lab=vdd}
C {lab_pin.sym} 20 -350 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 20 -270 20 -240 {lab=mirror_p}
C {lab_pin.sym} 20 -240 0 1 {name=l3 sig_type=std_logic lab=mirror_p}
N 20 -300 110 -300 {lab=vdd}
C {lab_pin.sym} 110 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {short l, fast mirror pole} -40 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=mirror_out l=0.13u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 -300 360 -300 {lab=mirror_p}
C {lab_pin.sym} 360 -300 0 0 {name=l5 sig_type=std_logic lab=mirror_p}
N 420 -330 420 -350 {lab=vdd}
C {lab_pin.sym} 420 -350 0 1 {name=l6 sig_type=std_logic lab=vdd}
N 420 -270 420 -240 {lab=single}
C {lab_pin.sym} 420 -240 0 1 {name=l7 sig_type=std_logic lab=single}
N 420 -300 510 -300 {lab=vdd}
C {lab_pin.sym} 510 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {three times the diode} 360 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=pair_p l=0.13u w=2.8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 0 -40 0 {lab=inp}
C {lab_pin.sym} -40 0 0 0 {name=l9 sig_type=std_logic lab=inp}
N 20 -30 20 -50 {lab=mirror_p}
C {lab_pin.sym} 20 -50 0 1 {name=l10 sig_type=std_logic lab=mirror_p}
N 20 30 20 60 {lab=tail}
C {lab_pin.sym} 20 60 0 1 {name=l11 sig_type=std_logic lab=tail}
N 20 0 110 0 {lab=vss}
C {lab_pin.sym} 110 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {4 fF on stage 4, as each dummy} -40 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=pair_n l=0.13u w=2.8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 0 360 0 {lab=inn}
C {lab_pin.sym} 360 0 0 0 {name=l13 sig_type=std_logic lab=inn}
N 420 -30 420 -50 {lab=mirror_n}
C {lab_pin.sym} 420 -50 0 1 {name=l14 sig_type=std_logic lab=mirror_n}
N 420 30 420 60 {lab=tail}
C {lab_pin.sym} 420 60 0 1 {name=l15 sig_type=std_logic lab=tail}
N 420 0 510 0 {lab=vss}
C {lab_pin.sym} 510 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {4 fF on stage 4, as each dummy} 360 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=tail l=0.3u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 300 160 300 {lab=tail_gate}
C {lab_pin.sym} 160 300 0 0 {name=l17 sig_type=std_logic lab=tail_gate}
N 220 270 220 250 {lab=tail}
C {lab_pin.sym} 220 250 0 1 {name=l18 sig_type=std_logic lab=tail}
N 220 330 220 360 {lab=vss}
C {lab_pin.sym} 220 360 0 1 {name=l19 sig_type=std_logic lab=vss}
N 220 300 310 300 {lab=vss}
C {lab_pin.sym} 310 300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {on vbn, three ring tail units,
tracks the cell current} 160 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 300 0 0 {name=gate_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -620 300 -640 300 {lab=en_on}
C {lab_pin.sym} -640 300 0 0 {name=l21 sig_type=std_logic lab=en_on}
N -580 270 -580 250 {lab=tail_gate}
C {lab_pin.sym} -580 250 0 1 {name=l22 sig_type=std_logic lab=tail_gate}
N -580 330 -580 360 {lab=vbn}
C {lab_pin.sym} -580 360 0 1 {name=l23 sig_type=std_logic lab=vbn}
N -580 300 -490 300 {lab=vss}
C {lab_pin.sym} -490 300 0 1 {name=l24 sig_type=std_logic lab=vss}
T {tail gate settles within about 1 ns} -640 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 560 0 0 {name=gate_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -620 560 -640 560 {lab=en_off}
C {lab_pin.sym} -640 560 0 0 {name=l25 sig_type=std_logic lab=en_off}
N -580 530 -580 510 {lab=vbn}
C {lab_pin.sym} -580 510 0 1 {name=l26 sig_type=std_logic lab=vbn}
N -580 590 -580 620 {lab=tail_gate}
C {lab_pin.sym} -580 620 0 1 {name=l27 sig_type=std_logic lab=tail_gate}
N -580 560 -490 560 {lab=vbn}
C {lab_pin.sym} -490 560 0 1 {name=l28 sig_type=std_logic lab=vbn}
T {well on vbn, no body effect} -640 630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 560 0 0 {name=gate_off l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -220 560 -240 560 {lab=en_off}
C {lab_pin.sym} -240 560 0 0 {name=l29 sig_type=std_logic lab=en_off}
N -180 530 -180 510 {lab=tail_gate}
C {lab_pin.sym} -180 510 0 1 {name=l30 sig_type=std_logic lab=tail_gate}
N -180 590 -180 620 {lab=vss}
C {lab_pin.sym} -180 620 0 1 {name=l31 sig_type=std_logic lab=vss}
N -180 560 -90 560 {lab=vss}
C {lab_pin.sym} -90 560 0 1 {name=l32 sig_type=std_logic lab=vss}
T {turns the tail off} -240 630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=nand_a l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 0 860 0 {lab=single}
C {lab_pin.sym} 860 0 0 0 {name=l33 sig_type=std_logic lab=single}
N 920 -30 920 -50 {lab=ck_b}
C {lab_pin.sym} 920 -50 0 1 {name=l34 sig_type=std_logic lab=ck_b}
N 920 30 920 60 {lab=nand_mid}
C {lab_pin.sym} 920 60 0 1 {name=l35 sig_type=std_logic lab=nand_mid}
N 920 0 1010 0 {lab=vss}
C {lab_pin.sym} 1010 0 0 1 {name=l36 sig_type=std_logic lab=vss}
T {with nand_p, sets the duty cycle} 860 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=nand_b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 300 860 300 {lab=en_on}
C {lab_pin.sym} 860 300 0 0 {name=l37 sig_type=std_logic lab=en_on}
N 920 270 920 250 {lab=nand_mid}
C {lab_pin.sym} 920 250 0 1 {name=l38 sig_type=std_logic lab=nand_mid}
N 920 330 920 360 {lab=vss}
C {lab_pin.sym} 920 360 0 1 {name=l39 sig_type=std_logic lab=vss}
N 920 300 1010 300 {lab=vss}
C {lab_pin.sym} 1010 300 0 1 {name=l40 sig_type=std_logic lab=vss}
T {equal to nand_a} 860 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=nand_p l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1280 0 1260 0 {lab=single}
C {lab_pin.sym} 1260 0 0 0 {name=l41 sig_type=std_logic lab=single}
N 1320 -30 1320 -50 {lab=vdd}
C {lab_pin.sym} 1320 -50 0 1 {name=l42 sig_type=std_logic lab=vdd}
N 1320 30 1320 60 {lab=ck_b}
C {lab_pin.sym} 1320 60 0 1 {name=l43 sig_type=std_logic lab=ck_b}
N 1320 0 1410 0 {lab=vdd}
C {lab_pin.sym} 1410 0 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {sets the duty cycle, see nand_a} 1260 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 300 0 0 {name=nand_en l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1280 300 1260 300 {lab=en_on}
C {lab_pin.sym} 1260 300 0 0 {name=l45 sig_type=std_logic lab=en_on}
N 1320 270 1320 250 {lab=vdd}
C {lab_pin.sym} 1320 250 0 1 {name=l46 sig_type=std_logic lab=vdd}
N 1320 330 1320 360 {lab=ck_b}
C {lab_pin.sym} 1320 360 0 1 {name=l47 sig_type=std_logic lab=ck_b}
N 1320 300 1410 300 {lab=vdd}
C {lab_pin.sym} 1410 300 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {equal to nand_p} 1260 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -300 0 0 {name=drive_p l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1680 -300 1660 -300 {lab=ck_b}
C {lab_pin.sym} 1660 -300 0 0 {name=l49 sig_type=std_logic lab=ck_b}
N 1720 -330 1720 -350 {lab=vdd}
C {lab_pin.sym} 1720 -350 0 1 {name=l50 sig_type=std_logic lab=vdd}
N 1720 -270 1720 -240 {lab=ck}
C {lab_pin.sym} 1720 -240 0 1 {name=l51 sig_type=std_logic lab=ck}
N 1720 -300 1810 -300 {lab=vdd}
C {lab_pin.sym} 1810 -300 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {flip-flop clock pin and 10 fF, 80 ps edges} 1660 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=drive_n l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1680 0 1660 0 {lab=ck_b}
C {lab_pin.sym} 1660 0 0 0 {name=l53 sig_type=std_logic lab=ck_b}
N 1720 -30 1720 -50 {lab=ck}
C {lab_pin.sym} 1720 -50 0 1 {name=l54 sig_type=std_logic lab=ck}
N 1720 30 1720 60 {lab=vss}
C {lab_pin.sym} 1720 60 0 1 {name=l55 sig_type=std_logic lab=vss}
N 1720 0 1810 0 {lab=vss}
C {lab_pin.sym} 1810 0 0 1 {name=l56 sig_type=std_logic lab=vss}
T {flip-flop clock pin and 10 fF, 80 ps edges} 1660 70 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 900 600 0 0 {name=cw_single model=cparasitic C=1f spiceprefix=X}
N 900 570 900 550 {lab=single}
C {lab_pin.sym} 900 550 0 1 {name=l57 sig_type=std_logic lab=single}
N 900 630 900 650 {lab=vss}
C {lab_pin.sym} 900 650 0 1 {name=l58 sig_type=std_logic lab=vss}
T {estimated wire load} 860 670 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1100 600 0 0 {name=cw_mirror_p model=cparasitic C=1f spiceprefix=X}
N 1100 570 1100 550 {lab=mirror_p}
C {lab_pin.sym} 1100 550 0 1 {name=l59 sig_type=std_logic lab=mirror_p}
N 1100 630 1100 650 {lab=vss}
C {lab_pin.sym} 1100 650 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 600 0 0 {name=cw_ck_b model=cparasitic C=1f spiceprefix=X}
N 1300 570 1300 550 {lab=ck_b}
C {lab_pin.sym} 1300 550 0 1 {name=l61 sig_type=std_logic lab=ck_b}
N 1300 630 1300 650 {lab=vss}
C {lab_pin.sym} 1300 650 0 1 {name=l62 sig_type=std_logic lab=vss}
T {n side diode, mirrored twice onto single} -60 -920 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=mirror_in_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 -800 -40 -800 {lab=mirror_n}
C {lab_pin.sym} -40 -800 0 0 {name=l63 sig_type=std_logic lab=mirror_n}
N 20 -830 20 -850 {lab=vdd}
C {lab_pin.sym} 20 -850 0 1 {name=l64 sig_type=std_logic lab=vdd}
N 20 -770 20 -740 {lab=mirror_n}
C {lab_pin.sym} 20 -740 0 1 {name=l65 sig_type=std_logic lab=mirror_n}
N 20 -800 110 -800 {lab=vdd}
C {lab_pin.sym} 110 -800 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {equal to mirror_in} -40 -730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -800 0 0 {name=mirror_mid l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 -800 360 -800 {lab=mirror_n}
C {lab_pin.sym} 360 -800 0 0 {name=l67 sig_type=std_logic lab=mirror_n}
N 420 -830 420 -850 {lab=vdd}
C {lab_pin.sym} 420 -850 0 1 {name=l68 sig_type=std_logic lab=vdd}
N 420 -770 420 -740 {lab=sink}
C {lab_pin.sym} 420 -740 0 1 {name=l69 sig_type=std_logic lab=sink}
N 420 -800 510 -800 {lab=vdd}
C {lab_pin.sym} 510 -800 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {equal to the diode} 360 -730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -800 0 0 {name=sink_in l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 -800 760 -800 {lab=sink}
C {lab_pin.sym} 760 -800 0 0 {name=l71 sig_type=std_logic lab=sink}
N 820 -830 820 -850 {lab=sink}
C {lab_pin.sym} 820 -850 0 1 {name=l72 sig_type=std_logic lab=sink}
N 820 -770 820 -740 {lab=vss}
C {lab_pin.sym} 820 -740 0 1 {name=l73 sig_type=std_logic lab=vss}
N 820 -800 910 -800 {lab=vss}
C {lab_pin.sym} 910 -800 0 1 {name=l74 sig_type=std_logic lab=vss}
T {small, fast second pole} 760 -730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -800 0 0 {name=sink_out l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 -800 1160 -800 {lab=sink}
C {lab_pin.sym} 1160 -800 0 0 {name=l75 sig_type=std_logic lab=sink}
N 1220 -830 1220 -850 {lab=single}
C {lab_pin.sym} 1220 -850 0 1 {name=l76 sig_type=std_logic lab=single}
N 1220 -770 1220 -740 {lab=vss}
C {lab_pin.sym} 1220 -740 0 1 {name=l77 sig_type=std_logic lab=vss}
N 1220 -800 1310 -800 {lab=vss}
C {lab_pin.sym} 1310 -800 0 1 {name=l78 sig_type=std_logic lab=vss}
T {three times sink_in, as mirror_out} 1160 -730 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 600 0 0 {name=cw_mirror_n model=cparasitic C=1f spiceprefix=X}
N 1500 570 1500 550 {lab=mirror_n}
C {lab_pin.sym} 1500 550 0 1 {name=l79 sig_type=std_logic lab=mirror_n}
N 1500 630 1500 650 {lab=vss}
C {lab_pin.sym} 1500 650 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 600 0 0 {name=cw_sink model=cparasitic C=1f spiceprefix=X}
N 1700 570 1700 550 {lab=sink}
C {lab_pin.sym} 1700 550 0 1 {name=l81 sig_type=std_logic lab=sink}
N 1700 630 1700 650 {lab=vss}
C {lab_pin.sym} 1700 650 0 1 {name=l82 sig_type=std_logic lab=vss}
