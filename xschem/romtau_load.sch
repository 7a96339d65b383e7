v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {placed by xschem/gen/bias.py from its device table} -300 -480 0 0 0.3 0.3 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=in}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=vcas}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1
l=0.13u
w=40u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {like m4: 40u} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1
l=0.13u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 270 2 0 {name=l5 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 300 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 330 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 2 0 {name=l8 sig_type=std_logic lab=vss}
T {copy of next cell m1} -20 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP2
l=0.13u
w=40u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 320 -30 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=d2c}
C {lab_pin.sym} 320 30 2 0 {name=l11 sig_type=std_logic lab=d2c}
C {lab_pin.sym} 320 0 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {like m5: 40u} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M2C
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 320 270 2 0 {name=l13 sig_type=std_logic lab=d2c}
C {lab_pin.sym} 280 300 0 0 {name=l14 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 320 330 2 0 {name=l15 sig_type=std_logic lab=d2}
C {lab_pin.sym} 320 300 2 0 {name=l16 sig_type=std_logic lab=vss}
T {copy of next cell m2c} 280 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M2
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 320 570 2 0 {name=l17 sig_type=std_logic lab=d2}
C {lab_pin.sym} 280 600 0 0 {name=l18 sig_type=std_logic lab=in}
C {lab_pin.sym} 320 630 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 600 2 0 {name=l20 sig_type=std_logic lab=vss}
T {copy of next cell m2} 280 650 0 0 0.2 0.2 {}
