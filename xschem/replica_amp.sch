v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=vcp}
C {ipin.sym} -500 -275 0 0 {name=p2 lab=rlow}
C {ipin.sym} -500 -250 0 0 {name=p3 lab=ibias}
C {opin.sym} -500 -225 0 0 {name=p4 lab=vbn}
C {iopin.sym} -500 -200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -500 -175 0 0 {name=p6 lab=vss}
T {bias} -500 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=mb1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 0 -40 0 {lab=ibias}
C {lab_pin.sym} -40 0 0 0 {name=l7 sig_type=std_logic lab=ibias}
N 20 -30 20 -50 {lab=ibias}
C {lab_pin.sym} 20 -50 0 1 {name=l8 sig_type=std_logic lab=ibias}
N 20 30 20 60 {lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l9 sig_type=std_logic lab=vss}
N 20 0 110 0 {lab=vss}
C {lab_pin.sym} 110 0 0 1 {name=l10 sig_type=std_logic lab=vss}
T {ibias diode, its 10 uA
sets every current} -40 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=mb2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 480 0 460 0 {lab=ibias}
C {lab_pin.sym} 460 0 0 0 {name=l11 sig_type=std_logic lab=ibias}
N 520 -30 520 -50 {lab=pbias}
C {lab_pin.sym} 520 -50 0 1 {name=l12 sig_type=std_logic lab=pbias}
N 520 30 520 60 {lab=vss}
C {lab_pin.sym} 520 60 0 1 {name=l13 sig_type=std_logic lab=vss}
N 520 0 610 0 {lab=vss}
C {lab_pin.sym} 610 0 0 1 {name=l14 sig_type=std_logic lab=vss}
T {10 uA into the
pmos bias diode} 460 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=mp6 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 980 0 960 0 {lab=pbias}
C {lab_pin.sym} 960 0 0 0 {name=l15 sig_type=std_logic lab=pbias}
N 1020 -30 1020 -50 {lab=vdd}
C {lab_pin.sym} 1020 -50 0 1 {name=l16 sig_type=std_logic lab=vdd}
N 1020 30 1020 60 {lab=pbias}
C {lab_pin.sym} 1020 60 0 1 {name=l17 sig_type=std_logic lab=pbias}
N 1020 0 1110 0 {lab=vdd}
C {lab_pin.sym} 1110 0 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {pmos bias diode at 10 uA} 960 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=mp9 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1480 0 1460 0 {lab=pbias}
C {lab_pin.sym} 1460 0 0 0 {name=l19 sig_type=std_logic lab=pbias}
N 1520 -30 1520 -50 {lab=vdd}
C {lab_pin.sym} 1520 -50 0 1 {name=l20 sig_type=std_logic lab=vdd}
N 1520 30 1520 60 {lab=vcasn}
C {lab_pin.sym} 1520 60 0 1 {name=l21 sig_type=std_logic lab=vcasn}
N 1520 0 1610 0 {lab=vdd}
C {lab_pin.sym} 1610 0 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {5 uA into the vcasn diode} 1460 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=mb3 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1980 0 1960 0 {lab=vcasn}
C {lab_pin.sym} 1960 0 0 0 {name=l23 sig_type=std_logic lab=vcasn}
N 2020 -30 2020 -50 {lab=vcasn}
C {lab_pin.sym} 2020 -50 0 1 {name=l24 sig_type=std_logic lab=vcasn}
N 2020 30 2020 60 {lab=vss}
C {lab_pin.sym} 2020 60 0 1 {name=l25 sig_type=std_logic lab=vss}
N 2020 0 2110 0 {lab=vss}
C {lab_pin.sym} 2110 0 0 1 {name=l26 sig_type=std_logic lab=vss}
T {long and narrow, vcasn about one
overdrive above the sink gates} 1960 70 0 0 0.25 0.25 {}
T {input pair} -500 230 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=mp5 l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 320 -40 320 {lab=pbias}
C {lab_pin.sym} -40 320 0 0 {name=l27 sig_type=std_logic lab=pbias}
N 20 290 20 270 {lab=vdd}
C {lab_pin.sym} 20 270 0 1 {name=l28 sig_type=std_logic lab=vdd}
N 20 350 20 380 {lab=src}
C {lab_pin.sym} 20 380 0 1 {name=l29 sig_type=std_logic lab=src}
N 20 320 110 320 {lab=vdd}
C {lab_pin.sym} 110 320 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {40 uA tail,
four times the bias diode} -40 390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 320 0 0 {name=mp1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 480 320 460 320 {lab=vcp}
C {lab_pin.sym} 460 320 0 0 {name=l31 sig_type=std_logic lab=vcp}
N 520 290 520 270 {lab=src}
C {lab_pin.sym} 520 270 0 1 {name=l32 sig_type=std_logic lab=src}
N 520 350 520 380 {lab=fold1}
C {lab_pin.sym} 520 380 0 1 {name=l33 sig_type=std_logic lab=fold1}
N 520 320 610 320 {lab=src}
C {lab_pin.sym} 610 320 0 1 {name=l34 sig_type=std_logic lab=src}
T {wide and 0.5 um long, weak inversion at 20 uA
well on src keeps headroom at vcp 0.44 V, ss_cold} 460 390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 320 0 0 {name=mp2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 980 320 960 320 {lab=rlow}
C {lab_pin.sym} 960 320 0 0 {name=l35 sig_type=std_logic lab=rlow}
N 1020 290 1020 270 {lab=src}
C {lab_pin.sym} 1020 270 0 1 {name=l36 sig_type=std_logic lab=src}
N 1020 350 1020 380 {lab=fold2}
C {lab_pin.sym} 1020 380 0 1 {name=l37 sig_type=std_logic lab=fold2}
N 1020 320 1110 320 {lab=src}
C {lab_pin.sym} 1110 320 0 1 {name=l38 sig_type=std_logic lab=src}
T {wide and 0.5 um long, weak inversion at 20 uA
well on src keeps headroom at vcp 0.44 V, ss_cold} 960 390 0 0 0.25 0.25 {}
T {folding} -500 550 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=mn3 l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 640 -40 640 {lab=ibias}
C {lab_pin.sym} -40 640 0 0 {name=l39 sig_type=std_logic lab=ibias}
N 20 610 20 590 {lab=fold1}
C {lab_pin.sym} 20 590 0 1 {name=l40 sig_type=std_logic lab=fold1}
N 20 670 20 700 {lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l41 sig_type=std_logic lab=vss}
N 20 640 110 640 {lab=vss}
C {lab_pin.sym} 110 640 0 1 {name=l42 sig_type=std_logic lab=vss}
T {30 uA sink, 3 x ibias diode
10 uA left in the cascode} -40 710 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 640 0 0 {name=mn4 l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 480 640 460 640 {lab=ibias}
C {lab_pin.sym} 460 640 0 0 {name=l43 sig_type=std_logic lab=ibias}
N 520 610 520 590 {lab=fold2}
C {lab_pin.sym} 520 590 0 1 {name=l44 sig_type=std_logic lab=fold2}
N 520 670 520 700 {lab=vss}
C {lab_pin.sym} 520 700 0 1 {name=l45 sig_type=std_logic lab=vss}
N 520 640 610 640 {lab=vss}
C {lab_pin.sym} 610 640 0 1 {name=l46 sig_type=std_logic lab=vss}
T {30 uA sink, 3 x ibias diode
10 uA left in the cascode} 460 710 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 640 0 0 {name=mn5 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 980 640 960 640 {lab=vcasn}
C {lab_pin.sym} 960 640 0 0 {name=l47 sig_type=std_logic lab=vcasn}
N 1020 610 1020 590 {lab=vbn}
C {lab_pin.sym} 1020 590 0 1 {name=l48 sig_type=std_logic lab=vbn}
N 1020 670 1020 700 {lab=fold1}
C {lab_pin.sym} 1020 700 0 1 {name=l49 sig_type=std_logic lab=fold1}
N 1020 640 1110 640 {lab=vss}
C {lab_pin.sym} 1110 640 0 1 {name=l50 sig_type=std_logic lab=vss}
T {cascode, 0.5 um
for output resistance} 960 710 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 640 0 0 {name=mn6 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1480 640 1460 640 {lab=vcasn}
C {lab_pin.sym} 1460 640 0 0 {name=l51 sig_type=std_logic lab=vcasn}
N 1520 610 1520 590 {lab=mirror}
C {lab_pin.sym} 1520 590 0 1 {name=l52 sig_type=std_logic lab=mirror}
N 1520 670 1520 700 {lab=fold2}
C {lab_pin.sym} 1520 700 0 1 {name=l53 sig_type=std_logic lab=fold2}
N 1520 640 1610 640 {lab=vss}
C {lab_pin.sym} 1610 640 0 1 {name=l54 sig_type=std_logic lab=vss}
T {cascode, 0.5 um
for output resistance} 1460 710 0 0 0.25 0.25 {}
T {mirror load} -500 870 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=mp8 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 960 -40 960 {lab=mirror}
C {lab_pin.sym} -40 960 0 0 {name=l55 sig_type=std_logic lab=mirror}
N 20 930 20 910 {lab=vdd}
C {lab_pin.sym} 20 910 0 1 {name=l56 sig_type=std_logic lab=vdd}
N 20 990 20 1020 {lab=mirror}
C {lab_pin.sym} 20 1020 0 1 {name=l57 sig_type=std_logic lab=mirror}
N 20 960 110 960 {lab=vdd}
C {lab_pin.sym} 110 960 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {as mp7} -40 1030 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 960 0 0 {name=mp7 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 480 960 460 960 {lab=mirror}
C {lab_pin.sym} 460 960 0 0 {name=l59 sig_type=std_logic lab=mirror}
N 520 930 520 910 {lab=vdd}
C {lab_pin.sym} 520 910 0 1 {name=l60 sig_type=std_logic lab=vdd}
N 520 990 520 1020 {lab=vbn}
C {lab_pin.sym} 520 1020 0 1 {name=l61 sig_type=std_logic lab=vbn}
N 520 960 610 960 {lab=vdd}
C {lab_pin.sym} 610 960 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {plain mirror, lets vbn rise to about
vdd - 0.15 V for the tails at ss_cold} 460 1030 0 0 0.25 0.25 {}
T {unreached detector} -500 1190 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=mg5 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 1280 -40 1280 {lab=pbias}
C {lab_pin.sym} -40 1280 0 0 {name=l63 sig_type=std_logic lab=pbias}
N 20 1250 20 1230 {lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l64 sig_type=std_logic lab=vdd}
N 20 1310 20 1340 {lab=gsrc}
C {lab_pin.sym} 20 1340 0 1 {name=l65 sig_type=std_logic lab=gsrc}
N 20 1280 110 1280 {lab=vdd}
C {lab_pin.sym} 110 1280 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {5 uA, as mp9} -40 1350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1280 0 0 {name=mg1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 480 1280 460 1280 {lab=vcp}
C {lab_pin.sym} 460 1280 0 0 {name=l67 sig_type=std_logic lab=vcp}
N 520 1250 520 1230 {lab=gsrc}
C {lab_pin.sym} 520 1230 0 1 {name=l68 sig_type=std_logic lab=gsrc}
N 520 1310 520 1340 {lab=unreached}
C {lab_pin.sym} 520 1340 0 1 {name=l69 sig_type=std_logic lab=unreached}
N 520 1280 610 1280 {lab=gsrc}
C {lab_pin.sym} 610 1280 0 1 {name=l70 sig_type=std_logic lab=gsrc}
T {a sixteenth of mg2: takes half the tail
only with rlow 70 to 120 mV above vcp} 460 1350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1280 0 0 {name=mg2 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 980 1280 960 1280 {lab=rlow}
C {lab_pin.sym} 960 1280 0 0 {name=l71 sig_type=std_logic lab=rlow}
N 1020 1250 1020 1230 {lab=gsrc}
C {lab_pin.sym} 1020 1230 0 1 {name=l72 sig_type=std_logic lab=gsrc}
N 1020 1310 1020 1340 {lab=vss}
C {lab_pin.sym} 1020 1340 0 1 {name=l73 sig_type=std_logic lab=vss}
N 1020 1280 1110 1280 {lab=gsrc}
C {lab_pin.sym} 1110 1280 0 1 {name=l74 sig_type=std_logic lab=gsrc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1280 0 0 {name=mg3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1480 1280 1460 1280 {lab=ibias}
C {lab_pin.sym} 1460 1280 0 0 {name=l75 sig_type=std_logic lab=ibias}
N 1520 1250 1520 1230 {lab=unreached}
C {lab_pin.sym} 1520 1230 0 1 {name=l76 sig_type=std_logic lab=unreached}
N 1520 1310 1520 1340 {lab=vss}
C {lab_pin.sym} 1520 1340 0 1 {name=l77 sig_type=std_logic lab=vss}
N 1520 1280 1610 1280 {lab=vss}
C {lab_pin.sym} 1610 1280 0 1 {name=l78 sig_type=std_logic lab=vss}
T {2.5 uA, half the tail} 1460 1350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1280 0 0 {name=mg6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1980 1280 1960 1280 {lab=unreached}
C {lab_pin.sym} 1960 1280 0 0 {name=l79 sig_type=std_logic lab=unreached}
N 2020 1250 2020 1230 {lab=unreached_b}
C {lab_pin.sym} 2020 1230 0 1 {name=l80 sig_type=std_logic lab=unreached_b}
N 2020 1310 2020 1340 {lab=vss}
C {lab_pin.sym} 2020 1340 0 1 {name=l81 sig_type=std_logic lab=vss}
N 2020 1280 2110 1280 {lab=vss}
C {lab_pin.sym} 2110 1280 0 1 {name=l82 sig_type=std_logic lab=vss}
T {trips near vtn, under the
high level of unreached} 1960 1350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1280 0 0 {name=mg7 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2480 1280 2460 1280 {lab=unreached}
C {lab_pin.sym} 2460 1280 0 0 {name=l83 sig_type=std_logic lab=unreached}
N 2520 1250 2520 1230 {lab=vdd}
C {lab_pin.sym} 2520 1230 0 1 {name=l84 sig_type=std_logic lab=vdd}
N 2520 1310 2520 1340 {lab=unreached_b}
C {lab_pin.sym} 2520 1340 0 1 {name=l85 sig_type=std_logic lab=unreached_b}
N 2520 1280 2610 1280 {lab=vdd}
C {lab_pin.sym} 2610 1280 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {weak} 2460 1350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1280 0 0 {name=mg8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2980 1280 2960 1280 {lab=unreached_b}
C {lab_pin.sym} 2960 1280 0 0 {name=l87 sig_type=std_logic lab=unreached_b}
N 3020 1250 3020 1230 {lab=hold_on}
C {lab_pin.sym} 3020 1230 0 1 {name=l88 sig_type=std_logic lab=hold_on}
N 3020 1310 3020 1340 {lab=vss}
C {lab_pin.sym} 3020 1340 0 1 {name=l89 sig_type=std_logic lab=vss}
N 3020 1280 3110 1280 {lab=vss}
C {lab_pin.sym} 3110 1280 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1280 0 0 {name=mg9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3480 1280 3460 1280 {lab=unreached_b}
C {lab_pin.sym} 3460 1280 0 0 {name=l91 sig_type=std_logic lab=unreached_b}
N 3520 1250 3520 1230 {lab=vdd}
C {lab_pin.sym} 3520 1230 0 1 {name=l92 sig_type=std_logic lab=vdd}
N 3520 1310 3520 1340 {lab=hold_on}
C {lab_pin.sym} 3520 1340 0 1 {name=l93 sig_type=std_logic lab=hold_on}
N 3520 1280 3610 1280 {lab=vdd}
C {lab_pin.sym} 3610 1280 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {vbn hold} -500 1510 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=md1 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 1600 -40 1600 {lab=hold1}
C {lab_pin.sym} -40 1600 0 0 {name=l95 sig_type=std_logic lab=hold1}
N 20 1570 20 1550 {lab=vdd}
C {lab_pin.sym} 20 1550 0 1 {name=l96 sig_type=std_logic lab=vdd}
N 20 1630 20 1660 {lab=hold1}
C {lab_pin.sym} 20 1660 0 1 {name=l97 sig_type=std_logic lab=hold1}
N 20 1600 110 1600 {lab=vdd}
C {lab_pin.sym} 110 1600 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {five equal diodes, bulk on source
vhold at 3/5 vdd, nA} -40 1670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1600 0 0 {name=md2 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 480 1600 460 1600 {lab=vhold}
C {lab_pin.sym} 460 1600 0 0 {name=l99 sig_type=std_logic lab=vhold}
N 520 1570 520 1550 {lab=hold1}
C {lab_pin.sym} 520 1550 0 1 {name=l100 sig_type=std_logic lab=hold1}
N 520 1630 520 1660 {lab=vhold}
C {lab_pin.sym} 520 1660 0 1 {name=l101 sig_type=std_logic lab=vhold}
N 520 1600 610 1600 {lab=hold1}
C {lab_pin.sym} 610 1600 0 1 {name=l102 sig_type=std_logic lab=hold1}
T {as md1} 460 1670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1600 0 0 {name=md3 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 980 1600 960 1600 {lab=hold3}
C {lab_pin.sym} 960 1600 0 0 {name=l103 sig_type=std_logic lab=hold3}
N 1020 1570 1020 1550 {lab=vhold}
C {lab_pin.sym} 1020 1550 0 1 {name=l104 sig_type=std_logic lab=vhold}
N 1020 1630 1020 1660 {lab=hold3}
C {lab_pin.sym} 1020 1660 0 1 {name=l105 sig_type=std_logic lab=hold3}
N 1020 1600 1110 1600 {lab=vhold}
C {lab_pin.sym} 1110 1600 0 1 {name=l106 sig_type=std_logic lab=vhold}
T {as md1} 960 1670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=md4 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1480 1600 1460 1600 {lab=hold4}
C {lab_pin.sym} 1460 1600 0 0 {name=l107 sig_type=std_logic lab=hold4}
N 1520 1570 1520 1550 {lab=hold3}
C {lab_pin.sym} 1520 1550 0 1 {name=l108 sig_type=std_logic lab=hold3}
N 1520 1630 1520 1660 {lab=hold4}
C {lab_pin.sym} 1520 1660 0 1 {name=l109 sig_type=std_logic lab=hold4}
N 1520 1600 1610 1600 {lab=hold3}
C {lab_pin.sym} 1610 1600 0 1 {name=l110 sig_type=std_logic lab=hold3}
T {as md1} 1460 1670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1600 0 0 {name=md5 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1980 1600 1960 1600 {lab=vss}
C {lab_pin.sym} 1960 1600 0 0 {name=l111 sig_type=std_logic lab=vss}
N 2020 1570 2020 1550 {lab=hold4}
C {lab_pin.sym} 2020 1550 0 1 {name=l112 sig_type=std_logic lab=hold4}
N 2020 1630 2020 1660 {lab=vss}
C {lab_pin.sym} 2020 1660 0 1 {name=l113 sig_type=std_logic lab=vss}
N 2020 1600 2110 1600 {lab=hold4}
C {lab_pin.sym} 2110 1600 0 1 {name=l114 sig_type=std_logic lab=hold4}
T {as md1} 1960 1670 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2520 1600 0 0 {name=chold model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 2520 1570 2520 1550 {lab=vhold}
C {lab_pin.sym} 2520 1550 0 1 {name=l115 sig_type=std_logic lab=vhold}
N 2520 1630 2520 1650 {lab=vss}
C {lab_pin.sym} 2520 1650 0 1 {name=l116 sig_type=std_logic lab=vss}
T {0.15 pF keeps vhold against
the pair's gate charge} 2480 1670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=mo1 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 1920 -40 1920 {lab=vhold}
C {lab_pin.sym} -40 1920 0 0 {name=l117 sig_type=std_logic lab=vhold}
N 20 1890 20 1870 {lab=hold_mirror}
C {lab_pin.sym} 20 1870 0 1 {name=l118 sig_type=std_logic lab=hold_mirror}
N 20 1950 20 1980 {lab=holdtail}
C {lab_pin.sym} 20 1980 0 1 {name=l119 sig_type=std_logic lab=holdtail}
N 20 1920 110 1920 {lab=vss}
C {lab_pin.sym} 110 1920 0 1 {name=l120 sig_type=std_logic lab=vss}
T {buffer pair} -40 1990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1920 0 0 {name=mo2 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 480 1920 460 1920 {lab=vbn}
C {lab_pin.sym} 460 1920 0 0 {name=l121 sig_type=std_logic lab=vbn}
N 520 1890 520 1870 {lab=vbn}
C {lab_pin.sym} 520 1870 0 1 {name=l122 sig_type=std_logic lab=vbn}
N 520 1950 520 1980 {lab=holdtail}
C {lab_pin.sym} 520 1980 0 1 {name=l123 sig_type=std_logic lab=holdtail}
N 520 1920 610 1920 {lab=vss}
C {lab_pin.sym} 610 1920 0 1 {name=l124 sig_type=std_logic lab=vss}
T {as mo1, vbn fed back} 460 1990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1920 0 0 {name=mo3 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 980 1920 960 1920 {lab=hold_mirror}
C {lab_pin.sym} 960 1920 0 0 {name=l125 sig_type=std_logic lab=hold_mirror}
N 1020 1890 1020 1870 {lab=vdd}
C {lab_pin.sym} 1020 1870 0 1 {name=l126 sig_type=std_logic lab=vdd}
N 1020 1950 1020 1980 {lab=hold_mirror}
C {lab_pin.sym} 1020 1980 0 1 {name=l127 sig_type=std_logic lab=hold_mirror}
N 1020 1920 1110 1920 {lab=vdd}
C {lab_pin.sym} 1110 1920 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1920 0 0 {name=mo4 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1480 1920 1460 1920 {lab=hold_mirror}
C {lab_pin.sym} 1460 1920 0 0 {name=l129 sig_type=std_logic lab=hold_mirror}
N 1520 1890 1520 1870 {lab=vdd}
C {lab_pin.sym} 1520 1870 0 1 {name=l130 sig_type=std_logic lab=vdd}
N 1520 1950 1520 1980 {lab=vbn}
C {lab_pin.sym} 1520 1980 0 1 {name=l131 sig_type=std_logic lab=vbn}
N 1520 1920 1610 1920 {lab=vdd}
C {lab_pin.sym} 1610 1920 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {as mo3} 1460 1990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1920 0 0 {name=mo5 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1980 1920 1960 1920 {lab=hold_on}
C {lab_pin.sym} 1960 1920 0 0 {name=l133 sig_type=std_logic lab=hold_on}
N 2020 1890 2020 1870 {lab=holdtail}
C {lab_pin.sym} 2020 1870 0 1 {name=l134 sig_type=std_logic lab=holdtail}
N 2020 1950 2020 1980 {lab=holdsink}
C {lab_pin.sym} 2020 1980 0 1 {name=l135 sig_type=std_logic lab=holdsink}
N 2020 1920 2110 1920 {lab=vss}
C {lab_pin.sym} 2110 1920 0 1 {name=l136 sig_type=std_logic lab=vss}
T {switch} 1960 1990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1920 0 0 {name=mo6 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2480 1920 2460 1920 {lab=ibias}
C {lab_pin.sym} 2460 1920 0 0 {name=l137 sig_type=std_logic lab=ibias}
N 2520 1890 2520 1870 {lab=holdsink}
C {lab_pin.sym} 2520 1870 0 1 {name=l138 sig_type=std_logic lab=holdsink}
N 2520 1950 2520 1980 {lab=vss}
C {lab_pin.sym} 2520 1980 0 1 {name=l139 sig_type=std_logic lab=vss}
N 2520 1920 2610 1920 {lab=vss}
C {lab_pin.sym} 2610 1920 0 1 {name=l140 sig_type=std_logic lab=vss}
T {160 uA while on, five times
the amplifier's output} 2460 1990 0 0 0.25 0.25 {}
T {vbn pull-down} -500 2150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2240 0 0 {name=mk5 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 2240 -40 2240 {lab=pbias}
C {lab_pin.sym} -40 2240 0 0 {name=l141 sig_type=std_logic lab=pbias}
N 20 2210 20 2190 {lab=vdd}
C {lab_pin.sym} 20 2190 0 1 {name=l142 sig_type=std_logic lab=vdd}
N 20 2270 20 2300 {lab=ksrc}
C {lab_pin.sym} 20 2300 0 1 {name=l143 sig_type=std_logic lab=ksrc}
N 20 2240 110 2240 {lab=vdd}
C {lab_pin.sym} 110 2240 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {5 uA, as mp9} -40 2310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2240 0 0 {name=mk1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 480 2240 460 2240 {lab=rlow}
C {lab_pin.sym} 460 2240 0 0 {name=l145 sig_type=std_logic lab=rlow}
N 520 2210 520 2190 {lab=ksrc}
C {lab_pin.sym} 520 2190 0 1 {name=l146 sig_type=std_logic lab=ksrc}
N 520 2270 520 2300 {lab=overshoot}
C {lab_pin.sym} 520 2300 0 1 {name=l147 sig_type=std_logic lab=overshoot}
N 520 2240 610 2240 {lab=ksrc}
C {lab_pin.sym} 610 2240 0 1 {name=l148 sig_type=std_logic lab=ksrc}
T {a sixteenth of mk2: takes half the tail
only with rlow 70 to 120 mV below vcp} 460 2310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2240 0 0 {name=mk2 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 980 2240 960 2240 {lab=vcp}
C {lab_pin.sym} 960 2240 0 0 {name=l149 sig_type=std_logic lab=vcp}
N 1020 2210 1020 2190 {lab=ksrc}
C {lab_pin.sym} 1020 2190 0 1 {name=l150 sig_type=std_logic lab=ksrc}
N 1020 2270 1020 2300 {lab=vss}
C {lab_pin.sym} 1020 2300 0 1 {name=l151 sig_type=std_logic lab=vss}
N 1020 2240 1110 2240 {lab=ksrc}
C {lab_pin.sym} 1110 2240 0 1 {name=l152 sig_type=std_logic lab=ksrc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2240 0 0 {name=mk3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1480 2240 1460 2240 {lab=ibias}
C {lab_pin.sym} 1460 2240 0 0 {name=l153 sig_type=std_logic lab=ibias}
N 1520 2210 1520 2190 {lab=overshoot}
C {lab_pin.sym} 1520 2190 0 1 {name=l154 sig_type=std_logic lab=overshoot}
N 1520 2270 1520 2300 {lab=vss}
C {lab_pin.sym} 1520 2300 0 1 {name=l155 sig_type=std_logic lab=vss}
N 1520 2240 1610 2240 {lab=vss}
C {lab_pin.sym} 1610 2240 0 1 {name=l156 sig_type=std_logic lab=vss}
T {2.5 uA, half the tail} 1460 2310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2240 0 0 {name=mk6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1980 2240 1960 2240 {lab=overshoot}
C {lab_pin.sym} 1960 2240 0 0 {name=l157 sig_type=std_logic lab=overshoot}
N 2020 2210 2020 2190 {lab=overshoot_b}
C {lab_pin.sym} 2020 2190 0 1 {name=l158 sig_type=std_logic lab=overshoot_b}
N 2020 2270 2020 2300 {lab=vss}
C {lab_pin.sym} 2020 2300 0 1 {name=l159 sig_type=std_logic lab=vss}
N 2020 2240 2110 2240 {lab=vss}
C {lab_pin.sym} 2110 2240 0 1 {name=l160 sig_type=std_logic lab=vss}
T {as mg6} 1960 2310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 2240 0 0 {name=mk7 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2480 2240 2460 2240 {lab=overshoot}
C {lab_pin.sym} 2460 2240 0 0 {name=l161 sig_type=std_logic lab=overshoot}
N 2520 2210 2520 2190 {lab=vdd}
C {lab_pin.sym} 2520 2190 0 1 {name=l162 sig_type=std_logic lab=vdd}
N 2520 2270 2520 2300 {lab=overshoot_b}
C {lab_pin.sym} 2520 2300 0 1 {name=l163 sig_type=std_logic lab=overshoot_b}
N 2520 2240 2610 2240 {lab=vdd}
C {lab_pin.sym} 2610 2240 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {weak} 2460 2310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2240 0 0 {name=mk8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2980 2240 2960 2240 {lab=overshoot_b}
C {lab_pin.sym} 2960 2240 0 0 {name=l165 sig_type=std_logic lab=overshoot_b}
N 3020 2210 3020 2190 {lab=sink_on}
C {lab_pin.sym} 3020 2190 0 1 {name=l166 sig_type=std_logic lab=sink_on}
N 3020 2270 3020 2300 {lab=vss}
C {lab_pin.sym} 3020 2300 0 1 {name=l167 sig_type=std_logic lab=vss}
N 3020 2240 3110 2240 {lab=vss}
C {lab_pin.sym} 3110 2240 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 2240 0 0 {name=mk9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3480 2240 3460 2240 {lab=overshoot_b}
C {lab_pin.sym} 3460 2240 0 0 {name=l169 sig_type=std_logic lab=overshoot_b}
N 3520 2210 3520 2190 {lab=vdd}
C {lab_pin.sym} 3520 2190 0 1 {name=l170 sig_type=std_logic lab=vdd}
N 3520 2270 3520 2300 {lab=sink_on}
C {lab_pin.sym} 3520 2300 0 1 {name=l171 sig_type=std_logic lab=sink_on}
N 3520 2240 3610 2240 {lab=vdd}
C {lab_pin.sym} 3610 2240 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2560 0 0 {name=mk10 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 2560 -40 2560 {lab=sink_on}
C {lab_pin.sym} -40 2560 0 0 {name=l173 sig_type=std_logic lab=sink_on}
N 20 2530 20 2510 {lab=vbn}
C {lab_pin.sym} 20 2510 0 1 {name=l174 sig_type=std_logic lab=vbn}
N 20 2590 20 2620 {lab=vbnsink}
C {lab_pin.sym} 20 2620 0 1 {name=l175 sig_type=std_logic lab=vbnsink}
N 20 2560 110 2560 {lab=vss}
C {lab_pin.sym} 110 2560 0 1 {name=l176 sig_type=std_logic lab=vss}
T {switch} -40 2630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2560 0 0 {name=mk11 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 480 2560 460 2560 {lab=ibias}
C {lab_pin.sym} 460 2560 0 0 {name=l177 sig_type=std_logic lab=ibias}
N 520 2530 520 2510 {lab=vbnsink}
C {lab_pin.sym} 520 2510 0 1 {name=l178 sig_type=std_logic lab=vbnsink}
N 520 2590 520 2620 {lab=vss}
C {lab_pin.sym} 520 2620 0 1 {name=l179 sig_type=std_logic lab=vss}
N 520 2560 610 2560 {lab=vss}
C {lab_pin.sym} 610 2560 0 1 {name=l180 sig_type=std_logic lab=vss}
T {160 uA while on} 460 2630 0 0 0.25 0.25 {}
T {compensation} -500 2790 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 20 2880 0 0 {name=cc model=cap_cmim w=56u l=56u m=1 spiceprefix=X}
N 20 2850 20 2830 {lab=vbn}
C {lab_pin.sym} 20 2830 0 1 {name=l181 sig_type=std_logic lab=vbn}
N 20 2910 20 2930 {lab=vss}
C {lab_pin.sym} 20 2930 0 1 {name=l182 sig_type=std_logic lab=vss}
T {4.7 pF, dominant pole of the replica loop
and reservoir for the ring tail gates at enable} -20 2950 0 0 0.25 0.25 {}
T {generated by xschem/replica_amp.py, edit that script and not this file} 0 -120 0 0 0.3 0.3 {}
