v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {placed by xschem/gen/bias.py from its device table} -300 -480 0 0 0.3 0.3 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=iref}
C {opin.sym} -300 -360 0 0 {name=p2 lab=ibias}
C {opin.sym} -300 -320 0 0 {name=p3 lab=icas}
C {opin.sym} -300 -280 0 0 {name=p4 lab=ipull}
C {opin.sym} -300 -240 0 0 {name=p5 lab=itail}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MNREFC
l=2u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -330 2 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 -270 2 0 {name=l3 sig_type=std_logic lab=nref}
C {lab_pin.sym} 20 -300 2 0 {name=l4 sig_type=std_logic lab=vss}
T {stacked diode sets the cascode gate} -20 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNREF
l=2u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l5 sig_type=std_logic lab=nref}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=nref}
C {lab_pin.sym} 20 30 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l8 sig_type=std_logic lab=vss}
T {50 ua in 4 units of 10u/2u} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 250 0 0 {name=CNGATE
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 220 0 0 {name=l9 sig_type=std_logic lab=nref}
C {lab_pin.sym} 0 280 0 0 {name=l10 sig_type=std_logic lab=vss}
T {0.5 pf: small for a fast start} -20 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MNCOPYC
l=2u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 320 -330 2 0 {name=l11 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 280 -300 0 0 {name=l12 sig_type=std_logic lab=iref}
C {lab_pin.sym} 320 -270 2 0 {name=l13 sig_type=std_logic lab=ncopy}
C {lab_pin.sym} 320 -300 2 0 {name=l14 sig_type=std_logic lab=vss}
T {cascode: mncopy sees the vds of mnref} 280 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNCOPY
l=2u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 320 -30 2 0 {name=l15 sig_type=std_logic lab=ncopy}
C {lab_pin.sym} 280 0 0 0 {name=l16 sig_type=std_logic lab=nref}
C {lab_pin.sym} 320 30 2 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 2 0 {name=l18 sig_type=std_logic lab=vss}
T {2 units: 25 ua into the pmos diode} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNPULL
l=2u
w=80u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 620 -30 2 0 {name=l19 sig_type=std_logic lab=ipull}
C {lab_pin.sym} 580 0 0 0 {name=l20 sig_type=std_logic lab=nref}
C {lab_pin.sym} 620 30 2 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 2 0 {name=l22 sig_type=std_logic lab=vss}
T {8 units: 62.5 ua replica plus icas} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNTAIL
l=2u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 -30 2 0 {name=l23 sig_type=std_logic lab=itail}
C {lab_pin.sym} 880 0 0 0 {name=l24 sig_type=std_logic lab=nref}
C {lab_pin.sym} 920 30 2 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 2 0 {name=l26 sig_type=std_logic lab=vss}
T {30 ua, long and wide for 0.15 v} 880 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPDIODE
l=1u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 570 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l28 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 630 2 0 {name=l29 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 600 2 0 {name=l30 sig_type=std_logic lab=vdd}
T {weak inversion: icas works 0.1 v from vdd} -20 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 850 0 0 {name=CPGATE
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 820 0 0 {name=l31 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 0 880 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {0.5 pf to vdd: fast start, follows vdd} -20 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MPBIAS1
l=1u
w=100u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 320 570 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l34 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 320 630 2 0 {name=l35 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 600 2 0 {name=l36 sig_type=std_logic lab=vdd}
T {5 units each: 125 ua in all} 280 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MPBIAS2
l=1u
w=100u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 620 570 2 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l38 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 620 630 2 0 {name=l39 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 600 2 0 {name=l40 sig_type=std_logic lab=vdd}
T {5 units each: 125 ua in all} 580 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MPCAS
l=1u
w=60u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 920 570 2 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=l42 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 920 630 2 0 {name=l43 sig_type=std_logic lab=icas}
C {lab_pin.sym} 920 600 2 0 {name=l44 sig_type=std_logic lab=vdd}
T {3 units: about 32 ua left at 0.1 v} 880 650 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 850 0 0 {name=CWIBIAS
m=1
value=5f
lvs_ignore=open}
C {lab_pin.sym} 1200 820 0 0 {name=l45 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1200 880 0 0 {name=l46 sig_type=std_logic lab=vss}
T {estimated ibias wire} 1180 900 0 0 0.2 0.2 {}
