v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay bank} -700 -760 0 0 0.4 0.4 {}
T {all-pass core} -40 -760 0 0 0.4 0.4 {}
T {trim source} 460 -760 0 0 0.4 0.4 {}
T {output loads and cancellers} 660 -500 0 0 0.4 0.4 {}
T {gain tuner} 1110 -380 0 0 0.4 0.4 {}
N -700 -640 -560 -640 {lab=vdd}
N -560 -640 -320 -640 {lab=vdd}
N -320 -640 -200 -640 {lab=vdd}
N -200 -640 -20 -640 {lab=vdd}
N -20 -640 300 -640 {lab=vdd}
N 300 -640 500 -640 {lab=vdd}
N -20 -640 -20 -590 {lab=vdd}
N 300 -640 300 -590 {lab=vdd}
N 500 -640 500 -590 {lab=vdd}
N -200 -640 -200 -520 {lab=vdd}
N -320 -640 -320 -520 {lab=vdd}
N -560 -640 -560 -520 {lab=vdd}
N -20 -530 -20 -490 {lab=dm}
N -20 -430 -20 -370 {lab=d4}
N -20 -370 -20 -270 {lab=d4}
N 20 -560 100 -560 {lab=g4}
N 100 -560 260 -560 {lab=g4}
N 100 -560 100 -450 {lab=g4}
N 100 -390 100 -370 {lab=d4}
N 100 -370 -20 -370 {lab=d4}
N -200 -370 -20 -370 {lab=d4}
N -280 -370 -200 -370 {lab=d4}
N -360 -370 -280 -370 {lab=d4}
N -440 -370 -360 -370 {lab=d4}
N -520 -370 -440 -370 {lab=d4}
N -600 -370 -520 -370 {lab=d4}
N -680 -370 -600 -370 {lab=d4}
N -200 -460 -200 -430 {lab=b0}
N -360 -430 -320 -430 {lab=b1}
N -320 -430 -280 -430 {lab=b1}
N -320 -460 -320 -430 {lab=b1}
N -680 -430 -600 -430 {lab=b2}
N -600 -430 -560 -430 {lab=b2}
N -560 -430 -520 -430 {lab=b2}
N -520 -430 -440 -430 {lab=b2}
N -560 -460 -560 -430 {lab=b2}
N 300 -530 300 -420 {lab=out}
N 500 -530 500 -500 {lab=dl}
N 300 -420 500 -420 {lab=out}
N 500 -420 700 -420 {lab=out}
N 300 -420 300 -360 {lab=out}
N 700 -420 700 -360 {lab=out}
N 300 -300 300 -270 {lab=d2}
N 700 -300 700 -270 {lab=dl}
N 700 -270 850 -270 {lab=dl}
N 850 -270 1000 -270 {lab=dl}
N 1000 -270 1130 -270 {lab=dl}
N 1130 -270 1280 -270 {lab=dl}
N 1280 -270 1430 -270 {lab=dl}
N 1430 -270 1580 -270 {lab=dl}
N 1580 -270 1730 -270 {lab=dl}
N 1730 -270 1880 -270 {lab=dl}
N 1130 -210 1130 -180 {lab=td0}
N 1280 -210 1280 -180 {lab=tb0}
N 1430 -210 1430 -180 {lab=td1}
N 1580 -210 1580 -180 {lab=tb1}
N 1730 -210 1730 -180 {lab=td2}
N 1880 -210 1880 -180 {lab=tb2}
N -20 -210 -20 -60 {lab=vss}
N 300 -210 300 -60 {lab=vss}
N 700 -210 700 -60 {lab=vss}
N 850 -210 850 -60 {lab=vss}
N 1000 -210 1000 -60 {lab=vss}
N 1130 -120 1130 -60 {lab=vss}
N 1280 -120 1280 -60 {lab=vss}
N 1430 -120 1430 -60 {lab=vss}
N 1580 -120 1580 -60 {lab=vss}
N 1730 -120 1730 -60 {lab=vss}
N 1880 -120 1880 -60 {lab=vss}
N -20 -60 300 -60 {lab=vss}
N 300 -60 700 -60 {lab=vss}
N 700 -60 850 -60 {lab=vss}
N 850 -60 1000 -60 {lab=vss}
N 1000 -60 1130 -60 {lab=vss}
N 1130 -60 1280 -60 {lab=vss}
N 1280 -60 1430 -60 {lab=vss}
N 1430 -60 1580 -60 {lab=vss}
N 1580 -60 1730 -60 {lab=vss}
N 1730 -60 1880 -60 {lab=vss}
C {ipin.sym} -1100 -700 0 0 {name=p1 lab=in}
C {opin.sym} -1060 -670 0 0 {name=p2 lab=out}
C {ipin.sym} -1100 -640 0 0 {name=p3 lab=dn0}
C {ipin.sym} -1100 -610 0 0 {name=p4 lab=dn1}
C {ipin.sym} -1100 -580 0 0 {name=p5 lab=dn2}
C {ipin.sym} -1100 -550 0 0 {name=p6 lab=g0}
C {ipin.sym} -1100 -520 0 0 {name=p7 lab=g1}
C {ipin.sym} -1100 -490 0 0 {name=p8 lab=g2}
C {ipin.sym} -1100 -460 0 0 {name=p9 lab=gn0}
C {ipin.sym} -1100 -430 0 0 {name=p10 lab=gn1}
C {ipin.sym} -1100 -400 0 0 {name=p11 lab=gn2}
C {ipin.sym} -1100 -370 0 0 {name=p12 lab=vbias}
C {ipin.sym} -1100 -340 0 0 {name=p13 lab=vcas}
C {ipin.sym} -1100 -310 0 0 {name=p14 lab=vcancel}
C {ipin.sym} -1100 -280 0 0 {name=p15 lab=vcasp}
C {ipin.sym} -1100 -250 0 0 {name=p16 lab=vlead}
C {ipin.sym} -1100 -220 0 0 {name=p17 lab=vtrim}
C {iopin.sym} -1100 -190 0 0 {name=p18 lab=vdd}
C {iopin.sym} -1100 -160 0 0 {name=p19 lab=vss}
C {lab_pin.sym} -700 -640 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 -60 2 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 -420 2 0 {name=l3 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -560 0 1 {name=M4
l=0.13u
w=52u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -20 -560 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {low-pass diode at 19 ua/um, for m1 and m4 margin at ss} 40 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -460 0 0 {name=M4R
l=0.13u
w=120u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -60 -460 0 0 {name=l5 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} -20 -460 2 0 {name=l6 sig_type=std_logic lab=dm}
T {cascode of m4, own well on dm; vcasp puts dm at the output level} -160 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -420 0 0 {name=Rlin
w=1u
l=0.84u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {290 ohm: flat band at the trimmed code and low cell peaking over the corners, drawn cell} 120 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 -240 0 0 {name=M1
l=0.13u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -60 -240 0 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 -240 2 0 {name=l8 sig_type=std_logic lab=vss}
T {twice m2, so the low-pass gain of 2 sits in the input pair} -160 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -560 0 0 {name=M5
l=0.13u
w=52.9u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 300 -560 2 0 {name=l9 sig_type=std_logic lab=vdd}
T {1.02 of m4: k = 2.00 at 10 mhz at tt} 320 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -560 0 0 {name=MT
l=0.5u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 460 -560 0 0 {name=l10 sig_type=std_logic lab=vtrim}
C {lab_pin.sym} 500 -560 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -500 2 0 {name=l68 sig_type=std_logic lab=dl}
T {dc trim of out through m3c's source, so that its drain stays off out; long for low gds} 520 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -330 0 0 {name=M2C
l=0.13u
w=20u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 260 -330 0 0 {name=l12 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 300 -330 2 0 {name=l13 sig_type=std_logic lab=vss}
T {narrow: saturated at ff_cold, where d4 sits above out} 320 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -240 0 0 {name=M2
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 260 -240 0 0 {name=l14 sig_type=std_logic lab=in}
C {lab_pin.sym} 300 -240 2 0 {name=l15 sig_type=std_logic lab=vss}
T {unity path, 0.46 ma at the input level} 320 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -330 0 0 {name=M3C
l=0.13u
w=28u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 660 -330 0 0 {name=l16 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 700 -330 2 0 {name=l17 sig_type=std_logic lab=vss}
T {cascode of every load on out, as m2c} 720 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -240 0 0 {name=M3
l=0.13u
w=12.4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 660 -240 0 0 {name=l18 sig_type=std_logic lab=out}
C {lab_pin.sym} 700 -240 2 0 {name=l19 sig_type=std_logic lab=vss}
T {output diode; tt at g = 3, its mismatch samples inside 0 to 7} 600 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 830 -240 0 0 {name=MSC
l=0.13u
w=3.3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 810 -240 0 0 {name=l20 sig_type=std_logic lab=vcancel}
C {lab_pin.sym} 850 -240 2 0 {name=l21 sig_type=std_logic lab=vss}
T {in-phase canceller, nulled at the ss corners where the rail follows vdd} 780 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -240 0 0 {name=MSL
l=0.13u
w=4.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 960 -240 0 0 {name=l22 sig_type=std_logic lab=vlead}
C {lab_pin.sym} 1000 -240 2 0 {name=l23 sig_type=std_logic lab=vss}
T {lead canceller for m5's ripple at 500 mhz, sized at the ss corners} 960 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1110 -240 0 0 {name=MTD0
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1090 -240 0 0 {name=l24 sig_type=std_logic lab=out}
C {lab_pin.sym} 1130 -240 2 0 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1110 -150 0 0 {name=MTS0
l=0.13u
w=2.48u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1090 -150 0 0 {name=l26 sig_type=std_logic lab=g0}
C {lab_pin.sym} 1130 -150 2 0 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -240 0 0 {name=MTB0
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1240 -240 0 0 {name=l28 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1280 -240 2 0 {name=l29 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -150 0 0 {name=MTT0
l=0.13u
w=2.48u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1240 -150 0 0 {name=l30 sig_type=std_logic lab=gn0}
C {lab_pin.sym} 1280 -150 2 0 {name=l31 sig_type=std_logic lab=vss}
T {unit under 0.2 db a cell at every corner; diode when g0 is high, sink when gn0 is high; switches 4x} 1100 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1410 -240 0 0 {name=MTD1
l=0.13u
w=1.24u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1390 -240 0 0 {name=l32 sig_type=std_logic lab=out}
C {lab_pin.sym} 1430 -240 2 0 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1410 -150 0 0 {name=MTS1
l=0.13u
w=4.96u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1390 -150 0 0 {name=l34 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1430 -150 2 0 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -240 0 0 {name=MTB1
l=0.13u
w=1.24u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1540 -240 0 0 {name=l36 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1580 -240 2 0 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -150 0 0 {name=MTT1
l=0.13u
w=4.96u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1540 -150 0 0 {name=l38 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 1580 -150 2 0 {name=l39 sig_type=std_logic lab=vss}
T {two units} 1400 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1710 -240 0 0 {name=MTD2
l=0.13u
w=2.48u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1690 -240 0 0 {name=l40 sig_type=std_logic lab=out}
C {lab_pin.sym} 1730 -240 2 0 {name=l41 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1710 -150 0 0 {name=MTS2
l=0.13u
w=9.92u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1690 -150 0 0 {name=l42 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1730 -150 2 0 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -240 0 0 {name=MTB2
l=0.13u
w=2.48u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1840 -240 0 0 {name=l44 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1880 -240 2 0 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -150 0 0 {name=MTT2
l=0.13u
w=9.92u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1840 -150 0 0 {name=l46 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 1880 -150 2 0 {name=l47 sig_type=std_logic lab=vss}
T {four units} 1700 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 -400 2 0 {name=C0
model=cap_cmim
w=2.4u
l=2.4u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -280 -400 2 0 {name=C1a
model=cap_cmim
w=2.4u
l=2.4u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -360 -400 2 0 {name=C1b
model=cap_cmim
w=2.4u
l=2.4u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -440 -400 2 0 {name=C2a
model=cap_cmim
w=2.4u
l=2.4u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -520 -400 2 0 {name=C2b
model=cap_cmim
w=2.4u
l=2.4u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -600 -400 2 0 {name=C2c
model=cap_cmim
w=2.4u
l=2.4u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -680 -400 2 0 {name=C2d
model=cap_cmim
w=2.4u
l=2.4u
m=1
spiceprefix=X}
T {binary bank, 8.6 ff units from d4 to vdd} -700 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -490 0 0 {name=S0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -240 -490 0 0 {name=l48 sig_type=std_logic lab=dn0}
C {lab_pin.sym} -200 -490 2 0 {name=l49 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -490 0 0 {name=S1
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -360 -490 0 0 {name=l50 sig_type=std_logic lab=dn1}
C {lab_pin.sym} -320 -490 2 0 {name=l51 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -490 0 0 {name=S2
l=0.13u
w=4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -600 -490 0 0 {name=l52 sig_type=std_logic lab=dn2}
C {lab_pin.sym} -560 -490 2 0 {name=l53 sig_type=std_logic lab=vdd}
T {switches on when dn is low, scaled with their units} -700 -700 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -490 2 0 {name=l54 sig_type=std_logic lab=dm}
C {lab_pin.sym} -20 -370 2 0 {name=l55 sig_type=std_logic lab=d4}
C {lab_pin.sym} 100 -560 1 0 {name=l56 sig_type=std_logic lab=g4}
C {lab_pin.sym} 300 -300 2 0 {name=l57 sig_type=std_logic lab=d2}
C {lab_pin.sym} 700 -270 3 0 {name=l58 sig_type=std_logic lab=dl}
C {lab_pin.sym} 1130 -180 2 0 {name=l59 sig_type=std_logic lab=td0}
C {lab_pin.sym} 1280 -180 2 0 {name=l60 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 1430 -180 2 0 {name=l61 sig_type=std_logic lab=td1}
C {lab_pin.sym} 1580 -180 2 0 {name=l62 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 1730 -180 2 0 {name=l63 sig_type=std_logic lab=td2}
C {lab_pin.sym} 1880 -180 2 0 {name=l64 sig_type=std_logic lab=tb2}
C {lab_pin.sym} -200 -430 2 0 {name=l65 sig_type=std_logic lab=b0}
C {lab_pin.sym} -320 -430 1 0 {name=l66 sig_type=std_logic lab=b1}
C {lab_pin.sym} -560 -430 1 0 {name=l67 sig_type=std_logic lab=b2}
