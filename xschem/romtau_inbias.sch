v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=rfin}
C {opin.sym} -300 -360 0 0 {name=p2 lab=x0}
C {opin.sym} -300 -320 0 0 {name=p3 lab=vbias}
C {opin.sym} -300 -280 0 0 {name=p4 lab=vsink}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=ibias}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=vss}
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
T {1/4 of m3 at i/4: same vgs} -20 350 0 0 0.2 0.2 {}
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
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RSINK
w=0.5u
l=58.1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 570 0 0 {name=l19 sig_type=std_logic lab=filtered}
C {lab_pin.sym} 0 630 0 0 {name=l20 sig_type=std_logic lab=vsink}
T {30 k: sink gate dc, 5 mhz corner} -20 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=CSINK
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l21 sig_type=std_logic lab=vsink}
C {lab_pin.sym} 300 630 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {1 pf: vdd ripple onto sink gates} 280 650 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 600 0 0 {name=CWX0
m=1
value=10f
lvs_ignore=open}
C {lab_pin.sym} 600 570 0 0 {name=l23 sig_type=std_logic lab=x0}
C {lab_pin.sym} 600 630 0 0 {name=l24 sig_type=std_logic lab=vss}
T {estimated x0 wire} 580 650 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 600 0 0 {name=CWVBIAS
m=1
value=10f
lvs_ignore=open}
C {lab_pin.sym} 900 570 0 0 {name=l25 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 900 630 0 0 {name=l26 sig_type=std_logic lab=vss}
T {estimated vbias wire} 880 650 0 0 0.2 0.2 {}
