v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -320 20 -320 {lab=vdd}
N 20 -320 60 -320 {lab=vdd}
N 60 -320 520 -320 {lab=vdd}
N 520 -320 560 -320 {lab=vdd}
N -300 320 20 320 {lab=vss}
N 20 320 60 320 {lab=vss}
N 60 320 520 320 {lab=vss}
N 520 320 560 320 {lab=vss}
N 20 -250 20 -320 {lab=vdd}
N 20 -220 60 -220 {lab=vdd}
N 60 -220 60 -320 {lab=vdd}
N -20 -220 -40 -220 {lab=d1}
N -40 -220 -40 -160 {lab=d1}
N -40 -160 20 -160 {lab=d1}
N 20 -190 20 -160 {lab=d1}
N 20 -160 20 190 {lab=d1}
N 20 250 20 320 {lab=vss}
N 20 220 60 220 {lab=vss}
N 60 220 60 320 {lab=vss}
N -300 220 -20 220 {lab=in}
N -300 100 -220 100 {lab=vcas}
N 520 -250 520 -320 {lab=vdd}
N 520 -220 560 -220 {lab=vdd}
N 560 -220 560 -320 {lab=vdd}
N 480 -220 460 -220 {lab=d2c}
N 460 -220 460 -160 {lab=d2c}
N 460 -160 520 -160 {lab=d2c}
N 520 -190 520 -160 {lab=d2c}
N 520 -160 520 70 {lab=d2c}
N 480 100 440 100 {lab=vcas}
N 520 100 560 100 {lab=vss}
N 520 130 520 160 {lab=d2}
N 520 160 520 190 {lab=d2}
N 480 220 440 220 {lab=in}
N 520 250 520 320 {lab=vss}
N 520 220 560 220 {lab=vss}
N 560 220 560 320 {lab=vss}
C {ipin.sym} -300 220 0 0 {name=p1 lab=in}
C {ipin.sym} -300 100 0 0 {name=p2 lab=vcas}
C {iopin.sym} -300 -320 0 1 {name=p3 lab=vdd}
C {iopin.sym} -300 320 0 1 {name=p4 lab=vss}
C {lab_pin.sym} -220 100 2 0 {name=l1 sig_type=std_logic lab=vcas}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=MP1
l=0.13u
w=40u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -40 -160 0 0 {name=l2 sig_type=std_logic lab=d1}
T {diode load: d1 near the d4 of a cell} -60 -200 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M1
l=0.13u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {copy of next cell m1} -60 240 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -220 0 0 {name=MP2
l=0.13u
w=40u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 460 -160 0 0 {name=l3 sig_type=std_logic lab=d2c}
T {diode load: d2c near the output level} 440 -200 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=M2C
l=0.13u
w=20u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 100 0 0 {name=l4 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 560 100 2 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 160 2 0 {name=l6 sig_type=std_logic lab=d2}
T {copy of next cell m2c} 420 120 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 220 0 0 {name=M2
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 220 0 0 {name=l7 sig_type=std_logic lab=in}
T {copy of next cell m2} 420 240 0 1 0.2 0.2 {}
