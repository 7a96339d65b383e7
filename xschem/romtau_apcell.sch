v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {opin.sym} -400 -260 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=dn0}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=dn1}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=dn2}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=g0}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=g1}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=g2}
C {ipin.sym} -400 20 0 0 {name=p9 lab=gn0}
C {ipin.sym} -400 60 0 0 {name=p10 lab=gn1}
C {ipin.sym} -400 100 0 0 {name=p11 lab=gn2}
C {ipin.sym} -400 140 0 0 {name=p12 lab=vbias}
C {ipin.sym} -400 180 0 0 {name=p13 lab=vsink}
C {iopin.sym} -400 220 0 0 {name=p14 lab=vdd}
C {iopin.sym} -400 260 0 0 {name=p15 lab=vss}
T {ports} -520 -360 0 0 0.4 0.4 {}
T {the symbol format writes rlin_l=1u on the .subckt line
itself, because xschem gives a top-level subcircuit
no template parameters} -520 340 0 0 0.25 0.25 {}
T {all-pass core} 0 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -250 0 0 {name=M4
l=0.13u
w=20u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 80 -250 60 -250 {lab=g4}
C {lab_pin.sym} 60 -250 0 0 {name=l1 sig_type=std_logic lab=g4}
N 120 -280 120 -300 {lab=vdd}
C {lab_pin.sym} 120 -300 1 0 {name=l2 sig_type=std_logic lab=vdd}
N 120 -220 120 -200 {lab=d4}
C {lab_pin.sym} 120 -200 3 0 {name=l3 sig_type=std_logic lab=d4}
N 120 -250 200 -250 {lab=vdd}
C {lab_pin.sym} 200 -250 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {diode on m1 current, drives g4} 40 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 150 0 0 {name=M1
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 80 150 60 150 {lab=in}
C {lab_pin.sym} 60 150 0 0 {name=l5 sig_type=std_logic lab=in}
N 120 120 120 100 {lab=d4}
C {lab_pin.sym} 120 100 1 0 {name=l6 sig_type=std_logic lab=d4}
N 120 180 120 200 {lab=vss}
C {lab_pin.sym} 120 200 3 0 {name=l7 sig_type=std_logic lab=vss}
N 120 150 200 150 {lab=vss}
C {lab_pin.sym} 200 150 0 1 {name=l8 sig_type=std_logic lab=vss}
T {input gm, carries the cell current i} 40 250 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 400 -50 0 0 {name=Rlin
w=1u
l=\{rlin_l\}
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 400 -80 400 -100 {lab=g4}
C {lab_pin.sym} 400 -100 1 0 {name=l9 sig_type=std_logic lab=g4}
N 400 -20 400 0 {lab=d4}
C {lab_pin.sym} 400 0 3 0 {name=l10 sig_type=std_logic lab=d4}
T {lifts gain with frequency
length set by rlin_l} 340 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -250 0 0 {name=M5
l=0.13u
w=48u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 680 -250 660 -250 {lab=g4}
C {lab_pin.sym} 660 -250 0 0 {name=l11 sig_type=std_logic lab=g4}
N 720 -280 720 -300 {lab=vdd}
C {lab_pin.sym} 720 -300 1 0 {name=l12 sig_type=std_logic lab=vdd}
N 720 -220 720 -200 {lab=out}
C {lab_pin.sym} 720 -200 3 0 {name=l13 sig_type=std_logic lab=out}
N 720 -250 800 -250 {lab=vdd}
C {lab_pin.sym} 800 -250 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {2.4x m4: twice m2 plus gds loss} 640 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 150 0 0 {name=M2
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 680 150 660 150 {lab=in}
C {lab_pin.sym} 660 150 0 0 {name=l15 sig_type=std_logic lab=in}
N 720 120 720 100 {lab=out}
C {lab_pin.sym} 720 100 1 0 {name=l16 sig_type=std_logic lab=out}
N 720 180 720 200 {lab=vss}
C {lab_pin.sym} 720 200 3 0 {name=l17 sig_type=std_logic lab=vss}
N 720 150 800 150 {lab=vss}
C {lab_pin.sym} 800 150 0 1 {name=l18 sig_type=std_logic lab=vss}
T {same as m1, unity path gm} 640 250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=M3
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 980 150 960 150 {lab=out}
C {lab_pin.sym} 960 150 0 0 {name=l19 sig_type=std_logic lab=out}
N 1020 120 1020 100 {lab=out}
C {lab_pin.sym} 1020 100 1 0 {name=l20 sig_type=std_logic lab=out}
N 1020 180 1020 200 {lab=vss}
C {lab_pin.sym} 1020 200 3 0 {name=l21 sig_type=std_logic lab=vss}
N 1020 150 1100 150 {lab=vss}
C {lab_pin.sym} 1100 150 0 1 {name=l22 sig_type=std_logic lab=vss}
T {diode load, matches m2} 940 250 0 0 0.25 0.25 {}
T {excess current sinks} 1300 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -250 0 0 {name=MSKA
l=0.13u
w=1.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1330 -250 1310 -250 {lab=vsink}
C {lab_pin.sym} 1310 -250 0 0 {name=l23 sig_type=std_logic lab=vsink}
N 1370 -280 1370 -300 {lab=out}
C {lab_pin.sym} 1370 -300 1 0 {name=l24 sig_type=std_logic lab=out}
N 1370 -220 1370 -200 {lab=vss}
C {lab_pin.sym} 1370 -200 3 0 {name=l25 sig_type=std_logic lab=vss}
N 1370 -250 1450 -250 {lab=vss}
C {lab_pin.sym} 1450 -250 0 1 {name=l26 sig_type=std_logic lab=vss}
T {m5 surplus, gate ripple cancels m5 ripple} 1290 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -250 0 0 {name=MSKB
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1630 -250 1610 -250 {lab=vbias}
C {lab_pin.sym} 1610 -250 0 0 {name=l27 sig_type=std_logic lab=vbias}
N 1670 -280 1670 -300 {lab=out}
C {lab_pin.sym} 1670 -300 1 0 {name=l28 sig_type=std_logic lab=out}
N 1670 -220 1670 -200 {lab=vss}
C {lab_pin.sym} 1670 -200 3 0 {name=l29 sig_type=std_logic lab=vss}
N 1670 -250 1750 -250 {lab=vss}
C {lab_pin.sym} 1750 -250 0 1 {name=l30 sig_type=std_logic lab=vss}
T {rest of m5 surplus, quiet gate} 1590 -150 0 0 0.25 0.25 {}
T {fixed gain part} 1300 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 150 0 0 {name=M2F
l=0.13u
w=4.3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1330 150 1310 150 {lab=in}
C {lab_pin.sym} 1310 150 0 0 {name=l31 sig_type=std_logic lab=in}
N 1370 120 1370 100 {lab=out}
C {lab_pin.sym} 1370 100 1 0 {name=l32 sig_type=std_logic lab=out}
N 1370 180 1370 200 {lab=vss}
C {lab_pin.sym} 1370 200 3 0 {name=l33 sig_type=std_logic lab=vss}
N 1370 150 1450 150 {lab=vss}
C {lab_pin.sym} 1450 150 0 1 {name=l34 sig_type=std_logic lab=vss}
T {0.27x m2, centres tt gain near g = 3.5} 1290 250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 150 0 0 {name=M5F
l=0.13u
w=12.9u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1630 150 1610 150 {lab=g4}
C {lab_pin.sym} 1610 150 0 0 {name=l35 sig_type=std_logic lab=g4}
N 1670 120 1670 100 {lab=vdd}
C {lab_pin.sym} 1670 100 1 0 {name=l36 sig_type=std_logic lab=vdd}
N 1670 180 1670 200 {lab=out}
C {lab_pin.sym} 1670 200 3 0 {name=l37 sig_type=std_logic lab=out}
N 1670 150 1750 150 {lab=vdd}
C {lab_pin.sym} 1750 150 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {0.27x m5, source for m2f} 1590 250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 150 0 0 {name=M3F
l=0.13u
w=5.0u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1930 150 1910 150 {lab=vbias}
C {lab_pin.sym} 1910 150 0 0 {name=l39 sig_type=std_logic lab=vbias}
N 1970 120 1970 100 {lab=out}
C {lab_pin.sym} 1970 100 1 0 {name=l40 sig_type=std_logic lab=out}
N 1970 180 1970 200 {lab=vss}
C {lab_pin.sym} 1970 200 3 0 {name=l41 sig_type=std_logic lab=vss}
N 1970 150 2050 150 {lab=vss}
C {lab_pin.sym} 2050 150 0 1 {name=l42 sig_type=std_logic lab=vss}
T {sinks m5f current above m2f} 1890 250 0 0 0.25 0.25 {}
T {delay bank} 0 380 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 60 550 0 0 {name=C0
model=cap_cmim
w=2.4u
l=2.4u
m=1
spiceprefix=X}
N 60 520 60 500 {lab=d4}
C {lab_pin.sym} 60 500 1 0 {name=l43 sig_type=std_logic lab=d4}
N 60 580 60 600 {lab=b0}
C {lab_pin.sym} 60 600 3 0 {name=l44 sig_type=std_logic lab=b0}
T {one unit per delay step} 20 650 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 260 550 0 0 {name=C1a
model=cap_cmim
w=2.4u
l=2.4u
m=1
spiceprefix=X}
N 260 520 260 500 {lab=d4}
C {lab_pin.sym} 260 500 1 0 {name=l45 sig_type=std_logic lab=d4}
N 260 580 260 600 {lab=b1}
C {lab_pin.sym} 260 600 3 0 {name=l46 sig_type=std_logic lab=b1}
T {bit 1, two units} 220 650 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 460 550 0 0 {name=C1b
model=cap_cmim
w=2.4u
l=2.4u
m=1
spiceprefix=X}
N 460 520 460 500 {lab=d4}
C {lab_pin.sym} 460 500 1 0 {name=l47 sig_type=std_logic lab=d4}
N 460 580 460 600 {lab=b1}
C {lab_pin.sym} 460 600 3 0 {name=l48 sig_type=std_logic lab=b1}
T {bit 1, two units} 420 650 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 660 550 0 0 {name=C2a
model=cap_cmim
w=2.4u
l=2.4u
m=1
spiceprefix=X}
N 660 520 660 500 {lab=d4}
C {lab_pin.sym} 660 500 1 0 {name=l49 sig_type=std_logic lab=d4}
N 660 580 660 600 {lab=b2}
C {lab_pin.sym} 660 600 3 0 {name=l50 sig_type=std_logic lab=b2}
T {bit 2, four units} 620 650 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 860 550 0 0 {name=C2b
model=cap_cmim
w=2.4u
l=2.4u
m=1
spiceprefix=X}
N 860 520 860 500 {lab=d4}
C {lab_pin.sym} 860 500 1 0 {name=l51 sig_type=std_logic lab=d4}
N 860 580 860 600 {lab=b2}
C {lab_pin.sym} 860 600 3 0 {name=l52 sig_type=std_logic lab=b2}
T {bit 2, four units} 820 650 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1060 550 0 0 {name=C2c
model=cap_cmim
w=2.4u
l=2.4u
m=1
spiceprefix=X}
N 1060 520 1060 500 {lab=d4}
C {lab_pin.sym} 1060 500 1 0 {name=l53 sig_type=std_logic lab=d4}
N 1060 580 1060 600 {lab=b2}
C {lab_pin.sym} 1060 600 3 0 {name=l54 sig_type=std_logic lab=b2}
T {bit 2, four units} 1020 650 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1260 550 0 0 {name=C2d
model=cap_cmim
w=2.4u
l=2.4u
m=1
spiceprefix=X}
N 1260 520 1260 500 {lab=d4}
C {lab_pin.sym} 1260 500 1 0 {name=l55 sig_type=std_logic lab=d4}
N 1260 580 1260 600 {lab=b2}
C {lab_pin.sym} 1260 600 3 0 {name=l56 sig_type=std_logic lab=b2}
T {bit 2, four units} 1220 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 850 0 0 {name=S0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 80 850 60 850 {lab=dn0}
C {lab_pin.sym} 60 850 0 0 {name=l57 sig_type=std_logic lab=dn0}
N 120 820 120 800 {lab=vdd}
C {lab_pin.sym} 120 800 1 0 {name=l58 sig_type=std_logic lab=vdd}
N 120 880 120 900 {lab=b0}
C {lab_pin.sym} 120 900 3 0 {name=l59 sig_type=std_logic lab=b0}
N 120 850 200 850 {lab=vdd}
C {lab_pin.sym} 200 850 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {1u per unit cap} 40 950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 850 0 0 {name=S1
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 380 850 360 850 {lab=dn1}
C {lab_pin.sym} 360 850 0 0 {name=l61 sig_type=std_logic lab=dn1}
N 420 820 420 800 {lab=vdd}
C {lab_pin.sym} 420 800 1 0 {name=l62 sig_type=std_logic lab=vdd}
N 420 880 420 900 {lab=b1}
C {lab_pin.sym} 420 900 3 0 {name=l63 sig_type=std_logic lab=b1}
N 420 850 500 850 {lab=vdd}
C {lab_pin.sym} 500 850 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {2u for two units} 340 950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 850 0 0 {name=S2
l=0.13u
w=4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 680 850 660 850 {lab=dn2}
C {lab_pin.sym} 660 850 0 0 {name=l65 sig_type=std_logic lab=dn2}
N 720 820 720 800 {lab=vdd}
C {lab_pin.sym} 720 800 1 0 {name=l66 sig_type=std_logic lab=vdd}
N 720 880 720 900 {lab=b2}
C {lab_pin.sym} 720 900 3 0 {name=l67 sig_type=std_logic lab=b2}
N 720 850 800 850 {lab=vdd}
C {lab_pin.sym} 800 850 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {4u for four units} 640 950 0 0 0.25 0.25 {}
T {gain bits} 1700 380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 550 0 0 {name=SP50
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1730 550 1710 550 {lab=gn0}
C {lab_pin.sym} 1710 550 0 0 {name=l69 sig_type=std_logic lab=gn0}
N 1770 520 1770 500 {lab=vdd}
C {lab_pin.sym} 1770 500 1 0 {name=l70 sig_type=std_logic lab=vdd}
N 1770 580 1770 600 {lab=t50}
C {lab_pin.sym} 1770 600 3 0 {name=l71 sig_type=std_logic lab=t50}
N 1770 550 1850 550 {lab=vdd}
C {lab_pin.sym} 1850 550 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {4x m5e0, low drop} 1690 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 850 0 0 {name=M5E0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1730 850 1710 850 {lab=g4}
C {lab_pin.sym} 1710 850 0 0 {name=l73 sig_type=std_logic lab=g4}
N 1770 820 1770 800 {lab=t50}
C {lab_pin.sym} 1770 800 1 0 {name=l74 sig_type=std_logic lab=t50}
N 1770 880 1770 900 {lab=out}
C {lab_pin.sym} 1770 900 3 0 {name=l75 sig_type=std_logic lab=out}
N 1770 850 1850 850 {lab=vdd}
C {lab_pin.sym} 1850 850 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {3x m2e0 width, twice its current} 1690 950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 550 0 0 {name=M2E0
l=0.13u
w=0.67u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2030 550 2010 550 {lab=in}
C {lab_pin.sym} 2010 550 0 0 {name=l77 sig_type=std_logic lab=in}
N 2070 520 2070 500 {lab=out}
C {lab_pin.sym} 2070 500 1 0 {name=l78 sig_type=std_logic lab=out}
N 2070 580 2070 600 {lab=t20}
C {lab_pin.sym} 2070 600 3 0 {name=l79 sig_type=std_logic lab=t20}
N 2070 550 2150 550 {lab=vss}
C {lab_pin.sym} 2150 550 0 1 {name=l80 sig_type=std_logic lab=vss}
T {gain step unit} 1990 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 850 0 0 {name=SN20
l=0.13u
w=2.68u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2030 850 2010 850 {lab=g0}
C {lab_pin.sym} 2010 850 0 0 {name=l81 sig_type=std_logic lab=g0}
N 2070 820 2070 800 {lab=t20}
C {lab_pin.sym} 2070 800 1 0 {name=l82 sig_type=std_logic lab=t20}
N 2070 880 2070 900 {lab=vss}
C {lab_pin.sym} 2070 900 3 0 {name=l83 sig_type=std_logic lab=vss}
N 2070 850 2150 850 {lab=vss}
C {lab_pin.sym} 2150 850 0 1 {name=l84 sig_type=std_logic lab=vss}
T {4x m2e0, low drop} 1990 950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 550 0 0 {name=M3E0
l=0.13u
w=0.78u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2330 550 2310 550 {lab=vbias}
C {lab_pin.sym} 2310 550 0 0 {name=l85 sig_type=std_logic lab=vbias}
N 2370 520 2370 500 {lab=out}
C {lab_pin.sym} 2370 500 1 0 {name=l86 sig_type=std_logic lab=out}
N 2370 580 2370 600 {lab=t30}
C {lab_pin.sym} 2370 600 3 0 {name=l87 sig_type=std_logic lab=t30}
N 2370 550 2450 550 {lab=vss}
C {lab_pin.sym} 2450 550 0 1 {name=l88 sig_type=std_logic lab=vss}
T {sinks m5e0 current above m2e0} 2290 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 850 0 0 {name=SN30
l=0.13u
w=3.12u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2330 850 2310 850 {lab=g0}
C {lab_pin.sym} 2310 850 0 0 {name=l89 sig_type=std_logic lab=g0}
N 2370 820 2370 800 {lab=t30}
C {lab_pin.sym} 2370 800 1 0 {name=l90 sig_type=std_logic lab=t30}
N 2370 880 2370 900 {lab=vss}
C {lab_pin.sym} 2370 900 3 0 {name=l91 sig_type=std_logic lab=vss}
N 2370 850 2450 850 {lab=vss}
C {lab_pin.sym} 2450 850 0 1 {name=l92 sig_type=std_logic lab=vss}
T {4x m3e0, low drop} 2290 950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 550 0 0 {name=SP51
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2630 550 2610 550 {lab=gn1}
C {lab_pin.sym} 2610 550 0 0 {name=l93 sig_type=std_logic lab=gn1}
N 2670 520 2670 500 {lab=vdd}
C {lab_pin.sym} 2670 500 1 0 {name=l94 sig_type=std_logic lab=vdd}
N 2670 580 2670 600 {lab=t51}
C {lab_pin.sym} 2670 600 3 0 {name=l95 sig_type=std_logic lab=t51}
N 2670 550 2750 550 {lab=vdd}
C {lab_pin.sym} 2750 550 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {4x m5e1, low drop} 2590 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 850 0 0 {name=M5E1
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2630 850 2610 850 {lab=g4}
C {lab_pin.sym} 2610 850 0 0 {name=l97 sig_type=std_logic lab=g4}
N 2670 820 2670 800 {lab=t51}
C {lab_pin.sym} 2670 800 1 0 {name=l98 sig_type=std_logic lab=t51}
N 2670 880 2670 900 {lab=out}
C {lab_pin.sym} 2670 900 3 0 {name=l99 sig_type=std_logic lab=out}
N 2670 850 2750 850 {lab=vdd}
C {lab_pin.sym} 2750 850 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {two m5e0 units} 2590 950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 550 0 0 {name=M2E1
l=0.13u
w=1.34u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2930 550 2910 550 {lab=in}
C {lab_pin.sym} 2910 550 0 0 {name=l101 sig_type=std_logic lab=in}
N 2970 520 2970 500 {lab=out}
C {lab_pin.sym} 2970 500 1 0 {name=l102 sig_type=std_logic lab=out}
N 2970 580 2970 600 {lab=t21}
C {lab_pin.sym} 2970 600 3 0 {name=l103 sig_type=std_logic lab=t21}
N 2970 550 3050 550 {lab=vss}
C {lab_pin.sym} 3050 550 0 1 {name=l104 sig_type=std_logic lab=vss}
T {two m2e0 units} 2890 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 850 0 0 {name=SN21
l=0.13u
w=5.36u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2930 850 2910 850 {lab=g1}
C {lab_pin.sym} 2910 850 0 0 {name=l105 sig_type=std_logic lab=g1}
N 2970 820 2970 800 {lab=t21}
C {lab_pin.sym} 2970 800 1 0 {name=l106 sig_type=std_logic lab=t21}
N 2970 880 2970 900 {lab=vss}
C {lab_pin.sym} 2970 900 3 0 {name=l107 sig_type=std_logic lab=vss}
N 2970 850 3050 850 {lab=vss}
C {lab_pin.sym} 3050 850 0 1 {name=l108 sig_type=std_logic lab=vss}
T {4x m2e1, low drop} 2890 950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 550 0 0 {name=M3E1
l=0.13u
w=1.56u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3230 550 3210 550 {lab=vbias}
C {lab_pin.sym} 3210 550 0 0 {name=l109 sig_type=std_logic lab=vbias}
N 3270 520 3270 500 {lab=out}
C {lab_pin.sym} 3270 500 1 0 {name=l110 sig_type=std_logic lab=out}
N 3270 580 3270 600 {lab=t31}
C {lab_pin.sym} 3270 600 3 0 {name=l111 sig_type=std_logic lab=t31}
N 3270 550 3350 550 {lab=vss}
C {lab_pin.sym} 3350 550 0 1 {name=l112 sig_type=std_logic lab=vss}
T {two m3e0 units} 3190 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 850 0 0 {name=SN31
l=0.13u
w=6.24u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3230 850 3210 850 {lab=g1}
C {lab_pin.sym} 3210 850 0 0 {name=l113 sig_type=std_logic lab=g1}
N 3270 820 3270 800 {lab=t31}
C {lab_pin.sym} 3270 800 1 0 {name=l114 sig_type=std_logic lab=t31}
N 3270 880 3270 900 {lab=vss}
C {lab_pin.sym} 3270 900 3 0 {name=l115 sig_type=std_logic lab=vss}
N 3270 850 3350 850 {lab=vss}
C {lab_pin.sym} 3350 850 0 1 {name=l116 sig_type=std_logic lab=vss}
T {4x m3e1, low drop} 3190 950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3550 550 0 0 {name=SP52
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3530 550 3510 550 {lab=gn2}
C {lab_pin.sym} 3510 550 0 0 {name=l117 sig_type=std_logic lab=gn2}
N 3570 520 3570 500 {lab=vdd}
C {lab_pin.sym} 3570 500 1 0 {name=l118 sig_type=std_logic lab=vdd}
N 3570 580 3570 600 {lab=t52}
C {lab_pin.sym} 3570 600 3 0 {name=l119 sig_type=std_logic lab=t52}
N 3570 550 3650 550 {lab=vdd}
C {lab_pin.sym} 3650 550 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {4x m5e2, low drop} 3490 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3550 850 0 0 {name=M5E2
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3530 850 3510 850 {lab=g4}
C {lab_pin.sym} 3510 850 0 0 {name=l121 sig_type=std_logic lab=g4}
N 3570 820 3570 800 {lab=t52}
C {lab_pin.sym} 3570 800 1 0 {name=l122 sig_type=std_logic lab=t52}
N 3570 880 3570 900 {lab=out}
C {lab_pin.sym} 3570 900 3 0 {name=l123 sig_type=std_logic lab=out}
N 3570 850 3650 850 {lab=vdd}
C {lab_pin.sym} 3650 850 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {four m5e0 units} 3490 950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3850 550 0 0 {name=M2E2
l=0.13u
w=2.68u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3830 550 3810 550 {lab=in}
C {lab_pin.sym} 3810 550 0 0 {name=l125 sig_type=std_logic lab=in}
N 3870 520 3870 500 {lab=out}
C {lab_pin.sym} 3870 500 1 0 {name=l126 sig_type=std_logic lab=out}
N 3870 580 3870 600 {lab=t22}
C {lab_pin.sym} 3870 600 3 0 {name=l127 sig_type=std_logic lab=t22}
N 3870 550 3950 550 {lab=vss}
C {lab_pin.sym} 3950 550 0 1 {name=l128 sig_type=std_logic lab=vss}
T {four m2e0 units} 3790 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3850 850 0 0 {name=SN22
l=0.13u
w=10.72u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3830 850 3810 850 {lab=g2}
C {lab_pin.sym} 3810 850 0 0 {name=l129 sig_type=std_logic lab=g2}
N 3870 820 3870 800 {lab=t22}
C {lab_pin.sym} 3870 800 1 0 {name=l130 sig_type=std_logic lab=t22}
N 3870 880 3870 900 {lab=vss}
C {lab_pin.sym} 3870 900 3 0 {name=l131 sig_type=std_logic lab=vss}
N 3870 850 3950 850 {lab=vss}
C {lab_pin.sym} 3950 850 0 1 {name=l132 sig_type=std_logic lab=vss}
T {4x m2e2, low drop} 3790 950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4150 550 0 0 {name=M3E2
l=0.13u
w=3.12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4130 550 4110 550 {lab=vbias}
C {lab_pin.sym} 4110 550 0 0 {name=l133 sig_type=std_logic lab=vbias}
N 4170 520 4170 500 {lab=out}
C {lab_pin.sym} 4170 500 1 0 {name=l134 sig_type=std_logic lab=out}
N 4170 580 4170 600 {lab=t32}
C {lab_pin.sym} 4170 600 3 0 {name=l135 sig_type=std_logic lab=t32}
N 4170 550 4250 550 {lab=vss}
C {lab_pin.sym} 4250 550 0 1 {name=l136 sig_type=std_logic lab=vss}
T {four m3e0 units} 4090 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4150 850 0 0 {name=SN32
l=0.13u
w=12.48u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4130 850 4110 850 {lab=g2}
C {lab_pin.sym} 4110 850 0 0 {name=l137 sig_type=std_logic lab=g2}
N 4170 820 4170 800 {lab=t32}
C {lab_pin.sym} 4170 800 1 0 {name=l138 sig_type=std_logic lab=t32}
N 4170 880 4170 900 {lab=vss}
C {lab_pin.sym} 4170 900 3 0 {name=l139 sig_type=std_logic lab=vss}
N 4170 850 4250 850 {lab=vss}
C {lab_pin.sym} 4250 850 0 1 {name=l140 sig_type=std_logic lab=vss}
T {4x m3e2, low drop} 4090 950 0 0 0.25 0.25 {}
T {estimated wire load, simulation only} 0 1080 0 0 0.4 0.4 {}
C {capa.sym} 60 1250 0 0 {name=Cwd4
m=1
value=5f
lvs_ignore=open}
N 60 1220 60 1200 {lab=d4}
C {lab_pin.sym} 60 1200 1 0 {name=l141 sig_type=std_logic lab=d4}
N 60 1280 60 1300 {lab=vss}
C {lab_pin.sym} 60 1300 3 0 {name=l142 sig_type=std_logic lab=vss}
T {d4 routing} 20 1350 0 0 0.25 0.25 {}
C {capa.sym} 260 1250 0 0 {name=Cwg4
m=1
value=3f
lvs_ignore=open}
N 260 1220 260 1200 {lab=g4}
C {lab_pin.sym} 260 1200 1 0 {name=l143 sig_type=std_logic lab=g4}
N 260 1280 260 1300 {lab=vss}
C {lab_pin.sym} 260 1300 3 0 {name=l144 sig_type=std_logic lab=vss}
T {g4 routing} 220 1350 0 0 0.25 0.25 {}
C {capa.sym} 460 1250 0 0 {name=Cwout
m=1
value=5f
lvs_ignore=open}
N 460 1220 460 1200 {lab=out}
C {lab_pin.sym} 460 1200 1 0 {name=l145 sig_type=std_logic lab=out}
N 460 1280 460 1300 {lab=vss}
C {lab_pin.sym} 460 1300 3 0 {name=l146 sig_type=std_logic lab=vss}
T {out routing} 420 1350 0 0 0.25 0.25 {}
