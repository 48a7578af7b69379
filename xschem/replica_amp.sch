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
T {compensation} -500 1830 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 20 1920 0 0 {name=cc model=cap_cmim w=56u l=56u m=1 spiceprefix=X}
N 20 1890 20 1870 {lab=vbn}
C {lab_pin.sym} 20 1870 0 1 {name=l63 sig_type=std_logic lab=vbn}
N 20 1950 20 1970 {lab=vss}
C {lab_pin.sym} 20 1970 0 1 {name=l64 sig_type=std_logic lab=vss}
T {4.7 pF, dominant pole of the replica loop
and reservoir for the ring tail gates at enable} -20 1990 0 0 0.25 0.25 {}
T {generated by xschem/replica_amp.py, edit that script and not this file} 0 -120 0 0 0.3 0.3 {}
