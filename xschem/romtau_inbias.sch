v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {placed by xschem/gen/bias.py from its device table} -300 -480 0 0 0.3 0.3 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=rfin}
C {opin.sym} -300 -360 0 0 {name=p2 lab=x0}
C {opin.sym} -300 -320 0 0 {name=p3 lab=vbias}
C {opin.sym} -300 -280 0 0 {name=p4 lab=vcancel}
C {opin.sym} -300 -240 0 0 {name=p5 lab=vcas}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=ibias}
C {ipin.sym} -300 -160 0 0 {name=p7 lab=icas}
C {ipin.sym} -300 -120 0 0 {name=p8 lab=ipull}
C {iopin.sym} -300 -80 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 -40 0 0 {name=p10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC1
model=cap_cmim
w=57u
l=57u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=x0}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=rfin}
T {half of 9.8 pf: corner 4.7 mhz} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CC2
model=cap_cmim
w=57u
l=57u
m=1
spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=x0}
C {lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=rfin}
T {half of 9.8 pf: corner 4.7 mhz} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RB
w=1u
l=9.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l5 sig_type=std_logic lab=x0}
C {lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=filtered}
T {2.5 k: 50 times the source} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MREPLICA
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 270 2 0 {name=l7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 300 0 0 {name=l8 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 330 2 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 2 0 {name=l10 sig_type=std_logic lab=vss}
T {1/4 of m2 at about i/4} -20 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=RF
w=1u
l=1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 270 0 0 {name=l11 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 300 330 0 0 {name=l12 sig_type=std_logic lab=filtered}
T {330 ohm: keeps the charging tail short} 280 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=CF
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l13 sig_type=std_logic lab=filtered}
C {lab_pin.sym} 600 330 0 0 {name=l14 sig_type=std_logic lab=vss}
T {1 pf: rf ground for rb end} 580 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=RVBIAS
w=1u
l=9.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 270 0 0 {name=l15 sig_type=std_logic lab=filtered}
C {lab_pin.sym} 900 330 0 0 {name=l16 sig_type=std_logic lab=vbias}
T {10 ns with cvbias: settles before x0} 880 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=CVBIAS
model=cap_cmim
w=51.6u
l=51.6u
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l17 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1200 330 0 0 {name=l18 sig_type=std_logic lab=vss}
T {4 pf: miller feed under 1%} 1180 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RCANCEL
w=0.5u
l=330u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 570 0 0 {name=l19 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 630 0 0 {name=l20 sig_type=std_logic lab=vcancel}
T {175 k: its start-up current goes into the replica, not vbias} -20 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=CCANCEL
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l21 sig_type=std_logic lab=vcancel}
C {lab_pin.sym} 300 630 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {1 pf: corner 0.9 mhz at tt, 0.75 at wcs} 280 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPREP
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 870 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l24 sig_type=std_logic lab=ipull}
C {lab_pin.sym} 20 930 2 0 {name=l25 sig_type=std_logic lab=ipull}
C {lab_pin.sym} 20 900 2 0 {name=l26 sig_type=std_logic lab=vdd}
T {m4 finger and density at 62.5 ua} -20 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MNCAS
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 320 870 2 0 {name=l27 sig_type=std_logic lab=icas}
C {lab_pin.sym} 280 900 0 0 {name=l28 sig_type=std_logic lab=icas}
C {lab_pin.sym} 320 930 2 0 {name=l29 sig_type=std_logic lab=ipull}
C {lab_pin.sym} 320 900 2 0 {name=l30 sig_type=std_logic lab=vss}
T {m2c density at the 30 ua that icas keeps} 280 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 900 0 0 {name=RVCAS
w=1u
l=1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 870 0 0 {name=l31 sig_type=std_logic lab=icas}
C {lab_pin.sym} 600 930 0 0 {name=l32 sig_type=std_logic lab=vcas}
T {330 ohm: rf kept off the diode} 580 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 900 0 0 {name=CVCAS
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 900 870 0 0 {name=l33 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 900 930 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {2 pf to vdd: holds rf, keeps ripple} 880 950 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1200 0 0 {name=CWX0
m=1
value=10f
lvs_ignore=open}
C {lab_pin.sym} 0 1170 0 0 {name=l35 sig_type=std_logic lab=x0}
C {lab_pin.sym} 0 1230 0 0 {name=l36 sig_type=std_logic lab=vss}
T {estimated x0 wire} -20 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1200 0 0 {name=CWVBIAS
m=1
value=10f
lvs_ignore=open}
C {lab_pin.sym} 300 1170 0 0 {name=l37 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 300 1230 0 0 {name=l38 sig_type=std_logic lab=vss}
T {estimated vbias wire} 280 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1200 0 0 {name=CWVCAS
m=1
value=20f
lvs_ignore=open}
C {lab_pin.sym} 600 1170 0 0 {name=l39 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 600 1230 0 0 {name=l40 sig_type=std_logic lab=vss}
T {estimated vcas wire} 580 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 1200 0 0 {name=CWVCANCEL
m=1
value=10f
lvs_ignore=open}
C {lab_pin.sym} 900 1170 0 0 {name=l41 sig_type=std_logic lab=vcancel}
C {lab_pin.sym} 900 1230 0 0 {name=l42 sig_type=std_logic lab=vss}
T {estimated vcancel wire} 880 1250 0 0 0.2 0.2 {}
