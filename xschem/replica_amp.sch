v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=vcp}
C {ipin.sym} -500 -275 0 0 {name=p2 lab=rlow}
C {ipin.sym} -500 -250 0 0 {name=p3 lab=ibias}
C {ipin.sym} -500 -225 0 0 {name=p4 lab=awake}
C {ipin.sym} -500 -200 0 0 {name=p5 lab=asleep}
C {opin.sym} -500 -175 0 0 {name=p6 lab=vbn}
C {opin.sym} -500 -150 0 0 {name=p7 lab=ready}
C {iopin.sym} -500 -125 0 0 {name=p8 lab=vdd}
C {iopin.sym} -500 -100 0 0 {name=p9 lab=vss}
T {bias} -500 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=mb1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 0 -40 0 {lab=ibias}
C {lab_pin.sym} -40 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
N 20 -30 20 -50 {lab=ibias}
C {lab_pin.sym} 20 -50 0 1 {name=l11 sig_type=std_logic lab=ibias}
N 20 30 20 60 {lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l12 sig_type=std_logic lab=vss}
N 20 0 110 0 {lab=vss}
C {lab_pin.sym} 110 0 0 1 {name=l13 sig_type=std_logic lab=vss}
T {ibias diode, its 10 uA
sets every current} -40 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=mb2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 480 0 460 0 {lab=ibias}
C {lab_pin.sym} 460 0 0 0 {name=l14 sig_type=std_logic lab=ibias}
N 520 -30 520 -50 {lab=pbias}
C {lab_pin.sym} 520 -50 0 1 {name=l15 sig_type=std_logic lab=pbias}
N 520 30 520 60 {lab=vss}
C {lab_pin.sym} 520 60 0 1 {name=l16 sig_type=std_logic lab=vss}
N 520 0 610 0 {lab=vss}
C {lab_pin.sym} 610 0 0 1 {name=l17 sig_type=std_logic lab=vss}
T {10 uA into the
pmos bias diode} 460 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=mp6 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 980 0 960 0 {lab=pbias}
C {lab_pin.sym} 960 0 0 0 {name=l18 sig_type=std_logic lab=pbias}
N 1020 -30 1020 -50 {lab=vdd}
C {lab_pin.sym} 1020 -50 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 1020 30 1020 60 {lab=pbias}
C {lab_pin.sym} 1020 60 0 1 {name=l20 sig_type=std_logic lab=pbias}
N 1020 0 1110 0 {lab=vdd}
C {lab_pin.sym} 1110 0 0 1 {name=l21 sig_type=std_logic lab=vdd}
T {pmos bias diode at 10 uA} 960 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=mp9 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1480 0 1460 0 {lab=pbias}
C {lab_pin.sym} 1460 0 0 0 {name=l22 sig_type=std_logic lab=pbias}
N 1520 -30 1520 -50 {lab=vdd}
C {lab_pin.sym} 1520 -50 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 1520 30 1520 60 {lab=vcasn}
C {lab_pin.sym} 1520 60 0 1 {name=l24 sig_type=std_logic lab=vcasn}
N 1520 0 1610 0 {lab=vdd}
C {lab_pin.sym} 1610 0 0 1 {name=l25 sig_type=std_logic lab=vdd}
T {5 uA into the vcasn diode} 1460 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=mb3 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1980 0 1960 0 {lab=vcasn}
C {lab_pin.sym} 1960 0 0 0 {name=l26 sig_type=std_logic lab=vcasn}
N 2020 -30 2020 -50 {lab=vcasn}
C {lab_pin.sym} 2020 -50 0 1 {name=l27 sig_type=std_logic lab=vcasn}
N 2020 30 2020 60 {lab=vss}
C {lab_pin.sym} 2020 60 0 1 {name=l28 sig_type=std_logic lab=vss}
N 2020 0 2110 0 {lab=vss}
C {lab_pin.sym} 2110 0 0 1 {name=l29 sig_type=std_logic lab=vss}
T {long and narrow, vcasn about one
overdrive above the sink gates} 1960 70 0 0 0.25 0.25 {}
T {input pair} -500 230 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=mp5 l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 320 -40 320 {lab=pbias}
C {lab_pin.sym} -40 320 0 0 {name=l30 sig_type=std_logic lab=pbias}
N 20 290 20 270 {lab=vdd}
C {lab_pin.sym} 20 270 0 1 {name=l31 sig_type=std_logic lab=vdd}
N 20 350 20 380 {lab=src}
C {lab_pin.sym} 20 380 0 1 {name=l32 sig_type=std_logic lab=src}
N 20 320 110 320 {lab=vdd}
C {lab_pin.sym} 110 320 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {40 uA tail,
four times the bias diode} -40 390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 320 0 0 {name=mp1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 480 320 460 320 {lab=vcp}
C {lab_pin.sym} 460 320 0 0 {name=l34 sig_type=std_logic lab=vcp}
N 520 290 520 270 {lab=src}
C {lab_pin.sym} 520 270 0 1 {name=l35 sig_type=std_logic lab=src}
N 520 350 520 380 {lab=fold1}
C {lab_pin.sym} 520 380 0 1 {name=l36 sig_type=std_logic lab=fold1}
N 520 320 610 320 {lab=src}
C {lab_pin.sym} 610 320 0 1 {name=l37 sig_type=std_logic lab=src}
T {wide and 0.5 um long, weak inversion at 20 uA
well on src keeps headroom at vcp 0.44 V, ss_cold} 460 390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 320 0 0 {name=mp2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 980 320 960 320 {lab=rlow}
C {lab_pin.sym} 960 320 0 0 {name=l38 sig_type=std_logic lab=rlow}
N 1020 290 1020 270 {lab=src}
C {lab_pin.sym} 1020 270 0 1 {name=l39 sig_type=std_logic lab=src}
N 1020 350 1020 380 {lab=fold2}
C {lab_pin.sym} 1020 380 0 1 {name=l40 sig_type=std_logic lab=fold2}
N 1020 320 1110 320 {lab=src}
C {lab_pin.sym} 1110 320 0 1 {name=l41 sig_type=std_logic lab=src}
T {wide and 0.5 um long, weak inversion at 20 uA
well on src keeps headroom at vcp 0.44 V, ss_cold} 960 390 0 0 0.25 0.25 {}
T {folding} -500 550 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=mn3 l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 640 -40 640 {lab=ibias}
C {lab_pin.sym} -40 640 0 0 {name=l42 sig_type=std_logic lab=ibias}
N 20 610 20 590 {lab=fold1}
C {lab_pin.sym} 20 590 0 1 {name=l43 sig_type=std_logic lab=fold1}
N 20 670 20 700 {lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l44 sig_type=std_logic lab=vss}
N 20 640 110 640 {lab=vss}
C {lab_pin.sym} 110 640 0 1 {name=l45 sig_type=std_logic lab=vss}
T {30 uA sink, 3 x ibias diode
10 uA left in the cascode} -40 710 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 640 0 0 {name=mn4 l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 480 640 460 640 {lab=ibias}
C {lab_pin.sym} 460 640 0 0 {name=l46 sig_type=std_logic lab=ibias}
N 520 610 520 590 {lab=fold2}
C {lab_pin.sym} 520 590 0 1 {name=l47 sig_type=std_logic lab=fold2}
N 520 670 520 700 {lab=vss}
C {lab_pin.sym} 520 700 0 1 {name=l48 sig_type=std_logic lab=vss}
N 520 640 610 640 {lab=vss}
C {lab_pin.sym} 610 640 0 1 {name=l49 sig_type=std_logic lab=vss}
T {30 uA sink, 3 x ibias diode
10 uA left in the cascode} 460 710 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 640 0 0 {name=mn5 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 980 640 960 640 {lab=vcasn}
C {lab_pin.sym} 960 640 0 0 {name=l50 sig_type=std_logic lab=vcasn}
N 1020 610 1020 590 {lab=vbn}
C {lab_pin.sym} 1020 590 0 1 {name=l51 sig_type=std_logic lab=vbn}
N 1020 670 1020 700 {lab=fold1}
C {lab_pin.sym} 1020 700 0 1 {name=l52 sig_type=std_logic lab=fold1}
N 1020 640 1110 640 {lab=vss}
C {lab_pin.sym} 1110 640 0 1 {name=l53 sig_type=std_logic lab=vss}
T {cascode, 0.5 um
for output resistance} 960 710 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 640 0 0 {name=mn6 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1480 640 1460 640 {lab=vcasn}
C {lab_pin.sym} 1460 640 0 0 {name=l54 sig_type=std_logic lab=vcasn}
N 1520 610 1520 590 {lab=mirror}
C {lab_pin.sym} 1520 590 0 1 {name=l55 sig_type=std_logic lab=mirror}
N 1520 670 1520 700 {lab=fold2}
C {lab_pin.sym} 1520 700 0 1 {name=l56 sig_type=std_logic lab=fold2}
N 1520 640 1610 640 {lab=vss}
C {lab_pin.sym} 1610 640 0 1 {name=l57 sig_type=std_logic lab=vss}
T {cascode, 0.5 um
for output resistance} 1460 710 0 0 0.25 0.25 {}
T {mirror load} -500 870 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=mp8 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 960 -40 960 {lab=mirror}
C {lab_pin.sym} -40 960 0 0 {name=l58 sig_type=std_logic lab=mirror}
N 20 930 20 910 {lab=vdd}
C {lab_pin.sym} 20 910 0 1 {name=l59 sig_type=std_logic lab=vdd}
N 20 990 20 1020 {lab=mirror}
C {lab_pin.sym} 20 1020 0 1 {name=l60 sig_type=std_logic lab=mirror}
N 20 960 110 960 {lab=vdd}
C {lab_pin.sym} 110 960 0 1 {name=l61 sig_type=std_logic lab=vdd}
T {as mp7} -40 1030 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 960 0 0 {name=mp7 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 480 960 460 960 {lab=mirror}
C {lab_pin.sym} 460 960 0 0 {name=l62 sig_type=std_logic lab=mirror}
N 520 930 520 910 {lab=vdd}
C {lab_pin.sym} 520 910 0 1 {name=l63 sig_type=std_logic lab=vdd}
N 520 990 520 1020 {lab=vbn}
C {lab_pin.sym} 520 1020 0 1 {name=l64 sig_type=std_logic lab=vbn}
N 520 960 610 960 {lab=vdd}
C {lab_pin.sym} 610 960 0 1 {name=l65 sig_type=std_logic lab=vdd}
T {plain mirror, lets vbn rise to about
vdd - 0.15 V for the tails at ss_cold} 460 1030 0 0 0.25 0.25 {}
T {compensation} -500 1830 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 20 1920 0 0 {name=cc model=cap_cmim w=56u l=56u m=1 spiceprefix=X}
N 20 1890 20 1870 {lab=vbn}
C {lab_pin.sym} 20 1870 0 1 {name=l66 sig_type=std_logic lab=vbn}
N 20 1950 20 1970 {lab=vss}
C {lab_pin.sym} 20 1970 0 1 {name=l67 sig_type=std_logic lab=vss}
T {4.7 pF, dominant pole of the replica loop
and reservoir for the ring tail gates at enable} -20 1990 0 0 0.25 0.25 {}
T {sleep} -500 2150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2240 0 0 {name=off_ibias l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 2240 -40 2240 {lab=asleep}
C {lab_pin.sym} -40 2240 0 0 {name=l68 sig_type=std_logic lab=asleep}
N 20 2210 20 2190 {lab=ibias}
C {lab_pin.sym} 20 2190 0 1 {name=l69 sig_type=std_logic lab=ibias}
N 20 2270 20 2300 {lab=vss}
C {lab_pin.sym} 20 2300 0 1 {name=l70 sig_type=std_logic lab=vss}
N 20 2240 110 2240 {lab=vss}
C {lab_pin.sym} 110 2240 0 1 {name=l71 sig_type=std_logic lab=vss}
T {pin to vss} -40 2310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2240 0 0 {name=off_pbias l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 480 2240 460 2240 {lab=awake}
C {lab_pin.sym} 460 2240 0 0 {name=l72 sig_type=std_logic lab=awake}
N 520 2210 520 2190 {lab=vdd}
C {lab_pin.sym} 520 2190 0 1 {name=l73 sig_type=std_logic lab=vdd}
N 520 2270 520 2300 {lab=pbias}
C {lab_pin.sym} 520 2300 0 1 {name=l74 sig_type=std_logic lab=pbias}
N 520 2240 610 2240 {lab=vdd}
C {lab_pin.sym} 610 2240 0 1 {name=l75 sig_type=std_logic lab=vdd}
T {pmos mirrors off} 460 2310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2240 0 0 {name=off_mirror l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 980 2240 960 2240 {lab=awake}
C {lab_pin.sym} 960 2240 0 0 {name=l76 sig_type=std_logic lab=awake}
N 1020 2210 1020 2190 {lab=vdd}
C {lab_pin.sym} 1020 2190 0 1 {name=l77 sig_type=std_logic lab=vdd}
N 1020 2270 1020 2300 {lab=mirror}
C {lab_pin.sym} 1020 2300 0 1 {name=l78 sig_type=std_logic lab=mirror}
N 1020 2240 1110 2240 {lab=vdd}
C {lab_pin.sym} 1110 2240 0 1 {name=l79 sig_type=std_logic lab=vdd}
T {load mirror off} 960 2310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2240 0 0 {name=off_vcasn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1480 2240 1460 2240 {lab=asleep}
C {lab_pin.sym} 1460 2240 0 0 {name=l80 sig_type=std_logic lab=asleep}
N 1520 2210 1520 2190 {lab=vcasn}
C {lab_pin.sym} 1520 2190 0 1 {name=l81 sig_type=std_logic lab=vcasn}
N 1520 2270 1520 2300 {lab=vss}
C {lab_pin.sym} 1520 2300 0 1 {name=l82 sig_type=std_logic lab=vss}
N 1520 2240 1610 2240 {lab=vss}
C {lab_pin.sym} 1610 2240 0 1 {name=l83 sig_type=std_logic lab=vss}
T {cascodes off} 1460 2310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2240 0 0 {name=off_vbn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1980 2240 1960 2240 {lab=asleep}
C {lab_pin.sym} 1960 2240 0 0 {name=l84 sig_type=std_logic lab=asleep}
N 2020 2210 2020 2190 {lab=vbn}
C {lab_pin.sym} 2020 2190 0 1 {name=l85 sig_type=std_logic lab=vbn}
N 2020 2270 2020 2300 {lab=vss}
C {lab_pin.sym} 2020 2300 0 1 {name=l86 sig_type=std_logic lab=vss}
N 2020 2240 2110 2240 {lab=vss}
C {lab_pin.sym} 2110 2240 0 1 {name=l87 sig_type=std_logic lab=vss}
T {every tail off} 1960 2310 0 0 0.25 0.25 {}
T {bias ready} -500 2470 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2560 0 0 {name=ramp_source l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 2560 -40 2560 {lab=pbias}
C {lab_pin.sym} -40 2560 0 0 {name=l88 sig_type=std_logic lab=pbias}
N 20 2530 20 2510 {lab=vdd}
C {lab_pin.sym} 20 2510 0 1 {name=l89 sig_type=std_logic lab=vdd}
N 20 2590 20 2620 {lab=ramp}
C {lab_pin.sym} 20 2620 0 1 {name=l90 sig_type=std_logic lab=ramp}
N 20 2560 110 2560 {lab=vdd}
C {lab_pin.sym} 110 2560 0 1 {name=l91 sig_type=std_logic lab=vdd}
T {one eighth of mp6, 1.25 uA} -40 2630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2560 0 0 {name=ramp_reset l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 480 2560 460 2560 {lab=asleep}
C {lab_pin.sym} 460 2560 0 0 {name=l92 sig_type=std_logic lab=asleep}
N 520 2530 520 2510 {lab=ramp}
C {lab_pin.sym} 520 2510 0 1 {name=l93 sig_type=std_logic lab=ramp}
N 520 2590 520 2620 {lab=vss}
C {lab_pin.sym} 520 2620 0 1 {name=l94 sig_type=std_logic lab=vss}
N 520 2560 610 2560 {lab=vss}
C {lab_pin.sym} 610 2560 0 1 {name=l95 sig_type=std_logic lab=vss}
T {empties the ramp} 460 2630 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 2560 0 0 {name=cramp model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
N 1000 2530 1000 2510 {lab=ramp}
C {lab_pin.sym} 1000 2510 0 1 {name=l96 sig_type=std_logic lab=ramp}
N 1000 2590 1000 2610 {lab=vss}
C {lab_pin.sym} 1000 2610 0 1 {name=l97 sig_type=std_logic lab=vss}
T {0.5 pF, about 250 ns to the threshold} 960 2630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2560 0 0 {name=n_ready_b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1480 2560 1460 2560 {lab=ramp}
C {lab_pin.sym} 1460 2560 0 0 {name=l98 sig_type=std_logic lab=ramp}
N 1520 2530 1520 2510 {lab=ready_b}
C {lab_pin.sym} 1520 2510 0 1 {name=l99 sig_type=std_logic lab=ready_b}
N 1520 2590 1520 2620 {lab=vss}
C {lab_pin.sym} 1520 2620 0 1 {name=l100 sig_type=std_logic lab=vss}
N 1520 2560 1610 2560 {lab=vss}
C {lab_pin.sym} 1610 2560 0 1 {name=l101 sig_type=std_logic lab=vss}
T {senses the ramp} 1460 2630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2560 0 0 {name=p_ready_b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1980 2560 1960 2560 {lab=ramp}
C {lab_pin.sym} 1960 2560 0 0 {name=l102 sig_type=std_logic lab=ramp}
N 2020 2530 2020 2510 {lab=vdd}
C {lab_pin.sym} 2020 2510 0 1 {name=l103 sig_type=std_logic lab=vdd}
N 2020 2590 2020 2620 {lab=ready_b}
C {lab_pin.sym} 2020 2620 0 1 {name=l104 sig_type=std_logic lab=ready_b}
N 2020 2560 2110 2560 {lab=vdd}
C {lab_pin.sym} 2110 2560 0 1 {name=l105 sig_type=std_logic lab=vdd}
T {senses the ramp} 1960 2630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 2560 0 0 {name=n_ready l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2480 2560 2460 2560 {lab=ready_b}
C {lab_pin.sym} 2460 2560 0 0 {name=l106 sig_type=std_logic lab=ready_b}
N 2520 2530 2520 2510 {lab=ready}
C {lab_pin.sym} 2520 2510 0 1 {name=l107 sig_type=std_logic lab=ready}
N 2520 2590 2520 2620 {lab=vss}
C {lab_pin.sym} 2520 2620 0 1 {name=l108 sig_type=std_logic lab=vss}
N 2520 2560 2610 2560 {lab=vss}
C {lab_pin.sym} 2610 2560 0 1 {name=l109 sig_type=std_logic lab=vss}
T {squares the edge} 2460 2630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 2560 0 0 {name=p_ready l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2980 2560 2960 2560 {lab=ready_b}
C {lab_pin.sym} 2960 2560 0 0 {name=l110 sig_type=std_logic lab=ready_b}
N 3020 2530 3020 2510 {lab=vdd}
C {lab_pin.sym} 3020 2510 0 1 {name=l111 sig_type=std_logic lab=vdd}
N 3020 2590 3020 2620 {lab=ready}
C {lab_pin.sym} 3020 2620 0 1 {name=l112 sig_type=std_logic lab=ready}
N 3020 2560 3110 2560 {lab=vdd}
C {lab_pin.sym} 3110 2560 0 1 {name=l113 sig_type=std_logic lab=vdd}
T {squares the edge} 2960 2630 0 0 0.25 0.25 {}
T {generated by xschem/replica_amp.py, edit that script and not this file} 0 -120 0 0 0.3 0.3 {}
