v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=iref}
C {opin.sym} -300 -360 0 0 {name=p2 lab=ibias}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNREF
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {iref diode, long for matching} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNCOPY
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 320 -30 2 0 {name=l5 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 320 30 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 2 0 {name=l8 sig_type=std_logic lab=vss}
T {1:1 copy of mnref} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPDIODE
l=1u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 620 -30 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 620 30 2 0 {name=l11 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 620 0 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {w/l 20: vdsat well under 0.33 v} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPOUT1
l=1u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 920 -30 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 920 30 2 0 {name=l15 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 920 0 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {unit 1 of 3:1, saturated at 1.08 v} 880 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPOUT2
l=1u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1220 -30 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1220 30 2 0 {name=l19 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 0 2 0 {name=l20 sig_type=std_logic lab=vdd}
T {unit 2 of 3:1, saturated at 1.08 v} 1180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPOUT3
l=1u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1520 -30 2 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1520 30 2 0 {name=l23 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1520 0 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {unit 3 of 3:1, saturated at 1.08 v} 1480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 250 0 0 {name=CDEC
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 600 220 0 0 {name=l25 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 600 280 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {2 pf: ibias follows vdd, not vss} 580 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 250 0 0 {name=CWIBIAS
m=1
value=5f
lvs_ignore=open}
C {lab_pin.sym} 900 220 0 0 {name=l27 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 900 280 0 0 {name=l28 sig_type=std_logic lab=vss}
T {estimated ibias wire} 880 300 0 0 0.2 0.2 {}
