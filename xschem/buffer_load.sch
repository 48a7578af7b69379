v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output_buffer input pair, no current, sized to its loaded input} -60 -120 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -175 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -150 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -125 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=pair_p l=0.13u w=4.1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 0 -40 0 {lab=inp}
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=inp}
N 20 -30 20 -50 {lab=vdd}
C {lab_pin.sym} 20 -50 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 20 30 20 60 {lab=tail}
C {lab_pin.sym} 20 60 0 1 {name=l3 sig_type=std_logic lab=tail}
N 20 0 110 0 {lab=vss}
C {lab_pin.sym} 110 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {3.9 fF over the swing at tt, as output_buffer inp} -40 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=pair_n l=0.13u w=4.1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 0 360 0 {lab=inn}
C {lab_pin.sym} 360 0 0 0 {name=l5 sig_type=std_logic lab=inn}
N 420 -30 420 -50 {lab=vdd}
C {lab_pin.sym} 420 -50 0 1 {name=l6 sig_type=std_logic lab=vdd}
N 420 30 420 60 {lab=tail}
C {lab_pin.sym} 420 60 0 1 {name=l7 sig_type=std_logic lab=tail}
N 420 0 510 0 {lab=vss}
C {lab_pin.sym} 510 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {equal to pair_p, both buffer inputs see a diode} 360 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=tail l=0.3u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 300 160 300 {lab=vss}
C {lab_pin.sym} 160 300 0 0 {name=l9 sig_type=std_logic lab=vss}
N 220 270 220 250 {lab=tail}
C {lab_pin.sym} 220 250 0 1 {name=l10 sig_type=std_logic lab=tail}
N 220 330 220 360 {lab=vss}
C {lab_pin.sym} 220 360 0 1 {name=l11 sig_type=std_logic lab=vss}
N 220 300 310 300 {lab=vss}
C {lab_pin.sym} 310 300 0 1 {name=l12 sig_type=std_logic lab=vss}
T {as output_buffer tail, gate off} 160 370 0 0 0.25 0.25 {}
