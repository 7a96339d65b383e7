v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {placed by xschem/gen/apcell.py from its device table} -400 -480 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} -400 -360 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=dn0}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=dn1}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=dn2}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=g0}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=g1}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=g2}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=gn0}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=gn1}
C {ipin.sym} -400 0 0 0 {name=p11 lab=gn2}
C {ipin.sym} -400 40 0 0 {name=p12 lab=vbias}
C {ipin.sym} -400 80 0 0 {name=p13 lab=vcas}
C {ipin.sym} -400 120 0 0 {name=p14 lab=vcancel}
C {ipin.sym} -400 160 0 0 {name=p15 lab=vratio}
C {iopin.sym} -400 200 0 0 {name=p16 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p17 lab=vss}
T {all-pass core} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=d4}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {twice M2, so the low-pass gain of 2 sits in the input pair} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=M2
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 360 -30 2 0 {name=l5 sig_type=std_logic lab=d2}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 360 30 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 0 2 0 {name=l8 sig_type=std_logic lab=vss}
T {unity path, 0.45 mA at the input level} 320 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=M2C
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 700 -30 2 0 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 660 0 0 0 {name=l10 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 700 30 2 0 {name=l11 sig_type=std_logic lab=d2}
C {lab_pin.sym} 700 0 2 0 {name=l12 sig_type=std_logic lab=vss}
T {holds M2's drain at d4, so M1 and M2 see one VDS} 660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 0 0 0 {name=M4
l=0.13u
w=52u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1040 -30 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 0 0 0 {name=l14 sig_type=std_logic lab=g4}
C {lab_pin.sym} 1040 30 2 0 {name=l15 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1040 0 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {low-pass diode, 19 uA/um for M1 and M4 margin at the ss corners} 1000 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=M4R
l=0.13u
w=120u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1380 -30 2 0 {name=l17 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1340 0 0 0 {name=l18 sig_type=std_logic lab=vratio}
C {lab_pin.sym} 1380 30 2 0 {name=l19 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1380 0 2 0 {name=l20 sig_type=std_logic lab=dm}
T {ratio device, own well on dm; wide so vratio stays above 0.1 V} 1340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=M5
l=0.13u
w=51.5u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1720 -30 2 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 0 0 0 {name=l22 sig_type=std_logic lab=g4}
C {lab_pin.sym} 1720 30 2 0 {name=l23 sig_type=std_logic lab=out}
C {lab_pin.sym} 1720 0 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {2I source, 0.99 of M4: M4R keeps a drop at ff_cold, M4 near saturation at ss} 1680 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=Rlin
w=1u
l=1.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 230 1 0 {name=l25 sig_type=std_logic lab=g4}
C {lab_pin.sym} 0 290 3 0 {name=l26 sig_type=std_logic lab=d4}
T {330 ohm: flattest delay without peaking in the R_lin sweep} -20 310 0 0 0.2 0.2 {}
T {output loads} 0 600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=M3C
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 690 2 0 {name=l27 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 720 0 0 {name=l28 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 750 2 0 {name=l29 sig_type=std_logic lab=dl}
C {lab_pin.sym} 20 720 2 0 {name=l30 sig_type=std_logic lab=vss}
T {cascode of every load on out, same drain level as M2} -20 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 720 0 0 {name=M3
l=0.13u
w=13u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 360 690 2 0 {name=l31 sig_type=std_logic lab=dl}
C {lab_pin.sym} 320 720 0 0 {name=l32 sig_type=std_logic lab=out}
C {lab_pin.sym} 360 750 2 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 720 2 0 {name=l34 sig_type=std_logic lab=vss}
T {output diode; with the tuner sets the cell gain} 320 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 720 0 0 {name=MSC
l=0.13u
w=3.3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 700 690 2 0 {name=l35 sig_type=std_logic lab=dl}
C {lab_pin.sym} 660 720 0 0 {name=l36 sig_type=std_logic lab=vcancel}
C {lab_pin.sym} 700 750 2 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 720 2 0 {name=l38 sig_type=std_logic lab=vss}
T {supply canceller, sized for the 10 MHz residual over the corners} 660 770 0 0 0.2 0.2 {}
T {gain tuner} 0 1060 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1180 0 0 {name=MTD0
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 1150 2 0 {name=l39 sig_type=std_logic lab=dl}
C {lab_pin.sym} -20 1180 0 0 {name=l40 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 1210 2 0 {name=l41 sig_type=std_logic lab=td0}
C {lab_pin.sym} 20 1180 2 0 {name=l42 sig_type=std_logic lab=vss}
T {1 tuner unit, diode when g0 is high} -20 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1180 0 0 {name=MTS0
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 360 1150 2 0 {name=l43 sig_type=std_logic lab=td0}
C {lab_pin.sym} 320 1180 0 0 {name=l44 sig_type=std_logic lab=g0}
C {lab_pin.sym} 360 1210 2 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1180 2 0 {name=l46 sig_type=std_logic lab=vss}
T {source switch, 4x for a small drop} 320 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1180 0 0 {name=MTB0
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 700 1150 2 0 {name=l47 sig_type=std_logic lab=dl}
C {lab_pin.sym} 660 1180 0 0 {name=l48 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 700 1210 2 0 {name=l49 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 700 1180 2 0 {name=l50 sig_type=std_logic lab=vss}
T {1 tuner unit, sink when gn0 is high} 660 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1180 0 0 {name=MTT0
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1040 1150 2 0 {name=l51 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 1000 1180 0 0 {name=l52 sig_type=std_logic lab=gn0}
C {lab_pin.sym} 1040 1210 2 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 1180 2 0 {name=l54 sig_type=std_logic lab=vss}
T {source switch, 4x for a small drop} 1000 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1180 0 0 {name=MTD1
l=0.13u
w=1.2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1380 1150 2 0 {name=l55 sig_type=std_logic lab=dl}
C {lab_pin.sym} 1340 1180 0 0 {name=l56 sig_type=std_logic lab=out}
C {lab_pin.sym} 1380 1210 2 0 {name=l57 sig_type=std_logic lab=td1}
C {lab_pin.sym} 1380 1180 2 0 {name=l58 sig_type=std_logic lab=vss}
T {2 tuner unit, diode when g1 is high} 1340 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1180 0 0 {name=MTS1
l=0.13u
w=4.8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1720 1150 2 0 {name=l59 sig_type=std_logic lab=td1}
C {lab_pin.sym} 1680 1180 0 0 {name=l60 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1720 1210 2 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1180 2 0 {name=l62 sig_type=std_logic lab=vss}
T {source switch, 4x for a small drop} 1680 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MTB1
l=0.13u
w=1.2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 1410 2 0 {name=l63 sig_type=std_logic lab=dl}
C {lab_pin.sym} -20 1440 0 0 {name=l64 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 20 1470 2 0 {name=l65 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 20 1440 2 0 {name=l66 sig_type=std_logic lab=vss}
T {2 tuner unit, sink when gn1 is high} -20 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1440 0 0 {name=MTT1
l=0.13u
w=4.8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 360 1410 2 0 {name=l67 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 320 1440 0 0 {name=l68 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 360 1470 2 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1440 2 0 {name=l70 sig_type=std_logic lab=vss}
T {source switch, 4x for a small drop} 320 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1440 0 0 {name=MTD2
l=0.13u
w=2.4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 700 1410 2 0 {name=l71 sig_type=std_logic lab=dl}
C {lab_pin.sym} 660 1440 0 0 {name=l72 sig_type=std_logic lab=out}
C {lab_pin.sym} 700 1470 2 0 {name=l73 sig_type=std_logic lab=td2}
C {lab_pin.sym} 700 1440 2 0 {name=l74 sig_type=std_logic lab=vss}
T {4 tuner unit, diode when g2 is high} 660 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1440 0 0 {name=MTS2
l=0.13u
w=9.6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1040 1410 2 0 {name=l75 sig_type=std_logic lab=td2}
C {lab_pin.sym} 1000 1440 0 0 {name=l76 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1040 1470 2 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 1440 2 0 {name=l78 sig_type=std_logic lab=vss}
T {source switch, 4x for a small drop} 1000 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1440 0 0 {name=MTB2
l=0.13u
w=2.4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1380 1410 2 0 {name=l79 sig_type=std_logic lab=dl}
C {lab_pin.sym} 1340 1440 0 0 {name=l80 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1380 1470 2 0 {name=l81 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1380 1440 2 0 {name=l82 sig_type=std_logic lab=vss}
T {4 tuner unit, sink when gn2 is high} 1340 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1440 0 0 {name=MTT2
l=0.13u
w=9.6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1720 1410 2 0 {name=l83 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1680 1440 0 0 {name=l84 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 1720 1470 2 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1440 2 0 {name=l86 sig_type=std_logic lab=vss}
T {source switch, 4x for a small drop} 1680 1490 0 0 0.2 0.2 {}
T {delay bank} 0 1780 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 1900 0 0 {name=C0
model=cap_cmim
w=2.4u
l=2.4u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 1870 1 0 {name=l87 sig_type=std_logic lab=d4}
C {lab_pin.sym} 0 1930 3 0 {name=l88 sig_type=std_logic lab=b0}
T {bank unit, 8.6 fF} -20 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 340 1900 0 0 {name=C1a
model=cap_cmim
w=2.4u
l=2.4u
m=1
spiceprefix=X}
C {lab_pin.sym} 340 1870 1 0 {name=l89 sig_type=std_logic lab=d4}
C {lab_pin.sym} 340 1930 3 0 {name=l90 sig_type=std_logic lab=b1}
T {bank unit of bit 1} 320 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 1900 0 0 {name=C1b
model=cap_cmim
w=2.4u
l=2.4u
m=1
spiceprefix=X}
C {lab_pin.sym} 680 1870 1 0 {name=l91 sig_type=std_logic lab=d4}
C {lab_pin.sym} 680 1930 3 0 {name=l92 sig_type=std_logic lab=b1}
T {bank unit of bit 1} 660 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 1900 0 0 {name=C2a
model=cap_cmim
w=2.4u
l=2.4u
m=1
spiceprefix=X}
C {lab_pin.sym} 1020 1870 1 0 {name=l93 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1020 1930 3 0 {name=l94 sig_type=std_logic lab=b2}
T {bank unit of bit 2} 1000 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 1900 0 0 {name=C2b
model=cap_cmim
w=2.4u
l=2.4u
m=1
spiceprefix=X}
C {lab_pin.sym} 1360 1870 1 0 {name=l95 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1360 1930 3 0 {name=l96 sig_type=std_logic lab=b2}
T {bank unit of bit 2} 1340 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 1900 0 0 {name=C2c
model=cap_cmim
w=2.4u
l=2.4u
m=1
spiceprefix=X}
C {lab_pin.sym} 1700 1870 1 0 {name=l97 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1700 1930 3 0 {name=l98 sig_type=std_logic lab=b2}
T {bank unit of bit 2} 1680 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2160 0 0 {name=C2d
model=cap_cmim
w=2.4u
l=2.4u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 2130 1 0 {name=l99 sig_type=std_logic lab=d4}
C {lab_pin.sym} 0 2190 3 0 {name=l100 sig_type=std_logic lab=b2}
T {bank unit of bit 2} -20 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 2160 0 0 {name=S0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 360 2130 2 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 2160 0 0 {name=l102 sig_type=std_logic lab=dn0}
C {lab_pin.sym} 360 2190 2 0 {name=l103 sig_type=std_logic lab=b0}
C {lab_pin.sym} 360 2160 2 0 {name=l104 sig_type=std_logic lab=vdd}
T {bank switch, on when dn0 is low} 320 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 2160 0 0 {name=S1
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 700 2130 2 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 2160 0 0 {name=l106 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 700 2190 2 0 {name=l107 sig_type=std_logic lab=b1}
C {lab_pin.sym} 700 2160 2 0 {name=l108 sig_type=std_logic lab=vdd}
T {bank switch, scaled with its units} 660 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 2160 0 0 {name=S2
l=0.13u
w=4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1040 2130 2 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 2160 0 0 {name=l110 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 1040 2190 2 0 {name=l111 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1040 2160 2 0 {name=l112 sig_type=std_logic lab=vdd}
T {bank switch, scaled with its units} 1000 2210 0 0 0.2 0.2 {}
