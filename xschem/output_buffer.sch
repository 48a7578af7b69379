v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -900 25 0 0 {name=p2 lab=inn}
C {ipin.sym} -900 50 0 0 {name=p3 lab=en_on}
C {ipin.sym} -900 75 0 0 {name=p4 lab=en_off}
C {ipin.sym} -900 100 0 0 {name=p5 lab=vbn}
C {opin.sym} -900 125 0 0 {name=p6 lab=ck}
C {iopin.sym} -900 150 0 0 {name=p7 lab=vdd}
C {iopin.sym} -900 175 0 0 {name=p8 lab=vss}
T {n side diode, mirrored twice onto single} -60 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=mirror_in_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 0 -40 0 {lab=mirror_n}
C {lab_pin.sym} -40 0 0 0 {name=l9 sig_type=std_logic lab=mirror_n}
N 20 -30 20 -50 {lab=vdd}
C {lab_pin.sym} 20 -50 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 20 30 20 60 {lab=mirror_n}
C {lab_pin.sym} 20 60 0 1 {name=l11 sig_type=std_logic lab=mirror_n}
N 20 0 110 0 {lab=vdd}
C {lab_pin.sym} 110 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {equal to mirror_in} -40 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=mirror_mid l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 0 360 0 {lab=mirror_n}
C {lab_pin.sym} 360 0 0 0 {name=l13 sig_type=std_logic lab=mirror_n}
N 420 -30 420 -50 {lab=vdd}
C {lab_pin.sym} 420 -50 0 1 {name=l14 sig_type=std_logic lab=vdd}
N 420 30 420 60 {lab=sink}
C {lab_pin.sym} 420 60 0 1 {name=l15 sig_type=std_logic lab=sink}
N 420 0 510 0 {lab=vdd}
C {lab_pin.sym} 510 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {equal to the diode} 360 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=sink_in l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 0 760 0 {lab=sink}
C {lab_pin.sym} 760 0 0 0 {name=l17 sig_type=std_logic lab=sink}
N 820 -30 820 -50 {lab=sink}
C {lab_pin.sym} 820 -50 0 1 {name=l18 sig_type=std_logic lab=sink}
N 820 30 820 60 {lab=vss}
C {lab_pin.sym} 820 60 0 1 {name=l19 sig_type=std_logic lab=vss}
N 820 0 910 0 {lab=vss}
C {lab_pin.sym} 910 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {small, fast second pole} 760 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=sink_out l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 0 1160 0 {lab=sink}
C {lab_pin.sym} 1160 0 0 0 {name=l21 sig_type=std_logic lab=sink}
N 1220 -30 1220 -50 {lab=single}
C {lab_pin.sym} 1220 -50 0 1 {name=l22 sig_type=std_logic lab=single}
N 1220 30 1220 60 {lab=vss}
C {lab_pin.sym} 1220 60 0 1 {name=l23 sig_type=std_logic lab=vss}
N 1220 0 1310 0 {lab=vss}
C {lab_pin.sym} 1310 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {three times sink_in, as mirror_out} 1160 70 0 0 0.25 0.25 {}
T {p side diode, mirrored onto single} -60 200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=mirror_in l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 300 -40 300 {lab=mirror_p}
C {lab_pin.sym} -40 300 0 0 {name=l25 sig_type=std_logic lab=mirror_p}
N 20 270 20 250 {lab=vdd}
C {lab_pin.sym} 20 250 0 1 {name=l26 sig_type=std_logic lab=vdd}
N 20 330 20 360 {lab=mirror_p}
C {lab_pin.sym} 20 360 0 1 {name=l27 sig_type=std_logic lab=mirror_p}
N 20 300 110 300 {lab=vdd}
C {lab_pin.sym} 110 300 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {short l, fast mirror pole} -40 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=mirror_out l=0.13u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 300 360 300 {lab=mirror_p}
C {lab_pin.sym} 360 300 0 0 {name=l29 sig_type=std_logic lab=mirror_p}
N 420 270 420 250 {lab=vdd}
C {lab_pin.sym} 420 250 0 1 {name=l30 sig_type=std_logic lab=vdd}
N 420 330 420 360 {lab=single}
C {lab_pin.sym} 420 360 0 1 {name=l31 sig_type=std_logic lab=single}
N 420 300 510 300 {lab=vdd}
C {lab_pin.sym} 510 300 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {three times the diode} 360 370 0 0 0.25 0.25 {}
T {input pair} -60 500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=pair_p l=0.13u w=2.8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 600 -40 600 {lab=inp}
C {lab_pin.sym} -40 600 0 0 {name=l33 sig_type=std_logic lab=inp}
N 20 570 20 550 {lab=mirror_p}
C {lab_pin.sym} 20 550 0 1 {name=l34 sig_type=std_logic lab=mirror_p}
N 20 630 20 660 {lab=tail}
C {lab_pin.sym} 20 660 0 1 {name=l35 sig_type=std_logic lab=tail}
N 20 600 110 600 {lab=vss}
C {lab_pin.sym} 110 600 0 1 {name=l36 sig_type=std_logic lab=vss}
T {4 fF on stage 4, as each dummy} -40 670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=pair_n l=0.13u w=2.8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 600 360 600 {lab=inn}
C {lab_pin.sym} 360 600 0 0 {name=l37 sig_type=std_logic lab=inn}
N 420 570 420 550 {lab=mirror_n}
C {lab_pin.sym} 420 550 0 1 {name=l38 sig_type=std_logic lab=mirror_n}
N 420 630 420 660 {lab=tail}
C {lab_pin.sym} 420 660 0 1 {name=l39 sig_type=std_logic lab=tail}
N 420 600 510 600 {lab=vss}
C {lab_pin.sym} 510 600 0 1 {name=l40 sig_type=std_logic lab=vss}
T {4 fF on stage 4, as each dummy} 360 670 0 0 0.25 0.25 {}
T {tail on vbn while enabled} -60 800 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=tail l=0.3u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 900 -40 900 {lab=tail_gate}
C {lab_pin.sym} -40 900 0 0 {name=l41 sig_type=std_logic lab=tail_gate}
N 20 870 20 850 {lab=tail}
C {lab_pin.sym} 20 850 0 1 {name=l42 sig_type=std_logic lab=tail}
N 20 930 20 960 {lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l43 sig_type=std_logic lab=vss}
N 20 900 110 900 {lab=vss}
C {lab_pin.sym} 110 900 0 1 {name=l44 sig_type=std_logic lab=vss}
T {on vbn, 3 ring tail units of 4/0.3,
tracks the cell current} -40 970 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=gate_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 900 360 900 {lab=en_on}
C {lab_pin.sym} 360 900 0 0 {name=l45 sig_type=std_logic lab=en_on}
N 420 870 420 850 {lab=tail_gate}
C {lab_pin.sym} 420 850 0 1 {name=l46 sig_type=std_logic lab=tail_gate}
N 420 930 420 960 {lab=vbn}
C {lab_pin.sym} 420 960 0 1 {name=l47 sig_type=std_logic lab=vbn}
N 420 900 510 900 {lab=vss}
C {lab_pin.sym} 510 900 0 1 {name=l48 sig_type=std_logic lab=vss}
T {tail gate settles within about 1 ns} 360 970 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=gate_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 780 900 760 900 {lab=en_off}
C {lab_pin.sym} 760 900 0 0 {name=l49 sig_type=std_logic lab=en_off}
N 820 870 820 850 {lab=vbn}
C {lab_pin.sym} 820 850 0 1 {name=l50 sig_type=std_logic lab=vbn}
N 820 930 820 960 {lab=tail_gate}
C {lab_pin.sym} 820 960 0 1 {name=l51 sig_type=std_logic lab=tail_gate}
N 820 900 910 900 {lab=vbn}
C {lab_pin.sym} 910 900 0 1 {name=l52 sig_type=std_logic lab=vbn}
T {well on vbn, no body effect} 760 970 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=gate_off l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 900 1160 900 {lab=en_off}
C {lab_pin.sym} 1160 900 0 0 {name=l53 sig_type=std_logic lab=en_off}
N 1220 870 1220 850 {lab=tail_gate}
C {lab_pin.sym} 1220 850 0 1 {name=l54 sig_type=std_logic lab=tail_gate}
N 1220 930 1220 960 {lab=vss}
C {lab_pin.sym} 1220 960 0 1 {name=l55 sig_type=std_logic lab=vss}
N 1220 900 1310 900 {lab=vss}
C {lab_pin.sym} 1310 900 0 1 {name=l56 sig_type=std_logic lab=vss}
T {turns the tail off} 1160 970 0 0 0.25 0.25 {}
T {held low while en_on is low} -60 1100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=nand_a l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 1200 -40 1200 {lab=single}
C {lab_pin.sym} -40 1200 0 0 {name=l57 sig_type=std_logic lab=single}
N 20 1170 20 1150 {lab=ck_b}
C {lab_pin.sym} 20 1150 0 1 {name=l58 sig_type=std_logic lab=ck_b}
N 20 1230 20 1260 {lab=nand_mid}
C {lab_pin.sym} 20 1260 0 1 {name=l59 sig_type=std_logic lab=nand_mid}
N 20 1200 110 1200 {lab=vss}
C {lab_pin.sym} 110 1200 0 1 {name=l60 sig_type=std_logic lab=vss}
T {with nand_p, sets the duty cycle} -40 1270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=nand_b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 1200 360 1200 {lab=en_on}
C {lab_pin.sym} 360 1200 0 0 {name=l61 sig_type=std_logic lab=en_on}
N 420 1170 420 1150 {lab=nand_mid}
C {lab_pin.sym} 420 1150 0 1 {name=l62 sig_type=std_logic lab=nand_mid}
N 420 1230 420 1260 {lab=vss}
C {lab_pin.sym} 420 1260 0 1 {name=l63 sig_type=std_logic lab=vss}
N 420 1200 510 1200 {lab=vss}
C {lab_pin.sym} 510 1200 0 1 {name=l64 sig_type=std_logic lab=vss}
T {equal to nand_a} 360 1270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=nand_p l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 780 1200 760 1200 {lab=single}
C {lab_pin.sym} 760 1200 0 0 {name=l65 sig_type=std_logic lab=single}
N 820 1170 820 1150 {lab=vdd}
C {lab_pin.sym} 820 1150 0 1 {name=l66 sig_type=std_logic lab=vdd}
N 820 1230 820 1260 {lab=ck_b}
C {lab_pin.sym} 820 1260 0 1 {name=l67 sig_type=std_logic lab=ck_b}
N 820 1200 910 1200 {lab=vdd}
C {lab_pin.sym} 910 1200 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {sets the duty cycle, see nand_a} 760 1270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=nand_en l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1180 1200 1160 1200 {lab=en_on}
C {lab_pin.sym} 1160 1200 0 0 {name=l69 sig_type=std_logic lab=en_on}
N 1220 1170 1220 1150 {lab=vdd}
C {lab_pin.sym} 1220 1150 0 1 {name=l70 sig_type=std_logic lab=vdd}
N 1220 1230 1220 1260 {lab=ck_b}
C {lab_pin.sym} 1220 1260 0 1 {name=l71 sig_type=std_logic lab=ck_b}
N 1220 1200 1310 1200 {lab=vdd}
C {lab_pin.sym} 1310 1200 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {equal to nand_p} 1160 1270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=drive_p l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580 1200 1560 1200 {lab=ck_b}
C {lab_pin.sym} 1560 1200 0 0 {name=l73 sig_type=std_logic lab=ck_b}
N 1620 1170 1620 1150 {lab=vdd}
C {lab_pin.sym} 1620 1150 0 1 {name=l74 sig_type=std_logic lab=vdd}
N 1620 1230 1620 1260 {lab=ck}
C {lab_pin.sym} 1620 1260 0 1 {name=l75 sig_type=std_logic lab=ck}
N 1620 1200 1710 1200 {lab=vdd}
C {lab_pin.sym} 1710 1200 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {flip-flop clock pin and 10 fF, 80 ps edges} 1560 1270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=drive_n l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1980 1200 1960 1200 {lab=ck_b}
C {lab_pin.sym} 1960 1200 0 0 {name=l77 sig_type=std_logic lab=ck_b}
N 2020 1170 2020 1150 {lab=ck}
C {lab_pin.sym} 2020 1150 0 1 {name=l78 sig_type=std_logic lab=ck}
N 2020 1230 2020 1260 {lab=vss}
C {lab_pin.sym} 2020 1260 0 1 {name=l79 sig_type=std_logic lab=vss}
N 2020 1200 2110 1200 {lab=vss}
C {lab_pin.sym} 2110 1200 0 1 {name=l80 sig_type=std_logic lab=vss}
T {flip-flop clock pin and 10 fF, 80 ps edges} 1960 1270 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=cw_single model=cparasitic C=1f spiceprefix=X}
N 0 1470 0 1450 {lab=single}
C {lab_pin.sym} 0 1450 0 1 {name=l81 sig_type=std_logic lab=single}
N 0 1530 0 1550 {lab=vss}
C {lab_pin.sym} 0 1550 0 1 {name=l82 sig_type=std_logic lab=vss}
T {estimated wire load} -40 1570 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 200 1500 0 0 {name=cw_mirror_p model=cparasitic C=1f spiceprefix=X}
N 200 1470 200 1450 {lab=mirror_p}
C {lab_pin.sym} 200 1450 0 1 {name=l83 sig_type=std_logic lab=mirror_p}
N 200 1530 200 1550 {lab=vss}
C {lab_pin.sym} 200 1550 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1500 0 0 {name=cw_mirror_n model=cparasitic C=1f spiceprefix=X}
N 400 1470 400 1450 {lab=mirror_n}
C {lab_pin.sym} 400 1450 0 1 {name=l85 sig_type=std_logic lab=mirror_n}
N 400 1530 400 1550 {lab=vss}
C {lab_pin.sym} 400 1550 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1500 0 0 {name=cw_sink model=cparasitic C=1f spiceprefix=X}
N 600 1470 600 1450 {lab=sink}
C {lab_pin.sym} 600 1450 0 1 {name=l87 sig_type=std_logic lab=sink}
N 600 1530 600 1550 {lab=vss}
C {lab_pin.sym} 600 1550 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1500 0 0 {name=cw_ck_b model=cparasitic C=1f spiceprefix=X}
N 800 1470 800 1450 {lab=ck_b}
C {lab_pin.sym} 800 1450 0 1 {name=l89 sig_type=std_logic lab=ck_b}
N 800 1530 800 1550 {lab=vss}
C {lab_pin.sym} 800 1550 0 1 {name=l90 sig_type=std_logic lab=vss}
T {generated by xschem/output_buffer.py, edit that script and not this file} 0 -120 0 0 0.3 0.3 {}
