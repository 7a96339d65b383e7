v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=in}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=g0}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=g1}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=g2}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 270 2 0 {name=l1 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 300 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 330 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 2 0 {name=l4 sig_type=std_logic lab=vss}
T {copy of next cell m1} -20 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1
l=0.13u
w=20u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 30 2 0 {name=l7 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 0 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {like m4: 0.6 ma} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M2
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 320 270 2 0 {name=l9 sig_type=std_logic lab=d2}
C {lab_pin.sym} 280 300 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 320 330 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 300 2 0 {name=l12 sig_type=std_logic lab=vss}
T {copy of next cell m2} 280 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP2
l=0.13u
w=20u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 320 -30 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l14 sig_type=std_logic lab=d2}
C {lab_pin.sym} 320 30 2 0 {name=l15 sig_type=std_logic lab=d2}
C {lab_pin.sym} 320 0 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {like m4: 0.6 ma} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M2F
l=0.13u
w=4.8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 620 270 2 0 {name=l17 sig_type=std_logic lab=d2f}
C {lab_pin.sym} 580 300 0 0 {name=l18 sig_type=std_logic lab=in}
C {lab_pin.sym} 620 330 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 2 0 {name=l20 sig_type=std_logic lab=vss}
T {copy of next cell m2f} 580 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP2F
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 620 -30 2 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l22 sig_type=std_logic lab=d2f}
C {lab_pin.sym} 620 30 2 0 {name=l23 sig_type=std_logic lab=d2f}
C {lab_pin.sym} 620 0 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {m4 density at 0.18 ma} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP2E0
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 920 -30 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l26 sig_type=std_logic lab=d2e0}
C {lab_pin.sym} 920 30 2 0 {name=l27 sig_type=std_logic lab=d2e0}
C {lab_pin.sym} 920 0 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {m4 density, bit 0} 880 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M2E0
l=0.13u
w=0.67u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 270 2 0 {name=l29 sig_type=std_logic lab=d2e0}
C {lab_pin.sym} 880 300 0 0 {name=l30 sig_type=std_logic lab=in}
C {lab_pin.sym} 920 330 2 0 {name=l31 sig_type=std_logic lab=t20}
C {lab_pin.sym} 920 300 2 0 {name=l32 sig_type=std_logic lab=vss}
T {copy of next cell m2e0} 880 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MSN20
l=0.13u
w=2.68u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 570 2 0 {name=l33 sig_type=std_logic lab=t20}
C {lab_pin.sym} 880 600 0 0 {name=l34 sig_type=std_logic lab=g0}
C {lab_pin.sym} 920 630 2 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 600 2 0 {name=l36 sig_type=std_logic lab=vss}
T {copy of next cell sn20} 880 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP2E1
l=0.13u
w=1.68u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1220 -30 2 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l38 sig_type=std_logic lab=d2e1}
C {lab_pin.sym} 1220 30 2 0 {name=l39 sig_type=std_logic lab=d2e1}
C {lab_pin.sym} 1220 0 2 0 {name=l40 sig_type=std_logic lab=vdd}
T {m4 density, bit 1} 1180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M2E1
l=0.13u
w=1.34u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1220 270 2 0 {name=l41 sig_type=std_logic lab=d2e1}
C {lab_pin.sym} 1180 300 0 0 {name=l42 sig_type=std_logic lab=in}
C {lab_pin.sym} 1220 330 2 0 {name=l43 sig_type=std_logic lab=t21}
C {lab_pin.sym} 1220 300 2 0 {name=l44 sig_type=std_logic lab=vss}
T {copy of next cell m2e1} 1180 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MSN21
l=0.13u
w=5.36u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1220 570 2 0 {name=l45 sig_type=std_logic lab=t21}
C {lab_pin.sym} 1180 600 0 0 {name=l46 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1220 630 2 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 600 2 0 {name=l48 sig_type=std_logic lab=vss}
T {copy of next cell sn21} 1180 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP2E2
l=0.13u
w=3.36u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1520 -30 2 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l50 sig_type=std_logic lab=d2e2}
C {lab_pin.sym} 1520 30 2 0 {name=l51 sig_type=std_logic lab=d2e2}
C {lab_pin.sym} 1520 0 2 0 {name=l52 sig_type=std_logic lab=vdd}
T {m4 density, bit 2} 1480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M2E2
l=0.13u
w=2.68u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1520 270 2 0 {name=l53 sig_type=std_logic lab=d2e2}
C {lab_pin.sym} 1480 300 0 0 {name=l54 sig_type=std_logic lab=in}
C {lab_pin.sym} 1520 330 2 0 {name=l55 sig_type=std_logic lab=t22}
C {lab_pin.sym} 1520 300 2 0 {name=l56 sig_type=std_logic lab=vss}
T {copy of next cell m2e2} 1480 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MSN22
l=0.13u
w=10.72u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1520 570 2 0 {name=l57 sig_type=std_logic lab=t22}
C {lab_pin.sym} 1480 600 0 0 {name=l58 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1520 630 2 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 600 2 0 {name=l60 sig_type=std_logic lab=vss}
T {copy of next cell sn22} 1480 650 0 0 0.2 0.2 {}
