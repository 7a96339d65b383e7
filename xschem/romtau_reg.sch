v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cascode bias} -760 -620 0 0 0.4 0.4 {}
T {error amplifier} -40 -620 0 0 0.4 0.4 {}
T {pass device and decoupling} 760 -620 0 0 0.4 0.4 {}
T {target: level + vsg(mc) - vsg(md) + i(mmsink) * rm} 1360 -620 0 0 0.4 0.4 {}
N -680 -390 -680 -360 {lab=vcas}
N -560 -390 -560 -360 {lab=vcas}
N -680 -360 -620 -360 {lab=vcas}
N -620 -360 -560 -360 {lab=vcas}
N -560 -360 -500 -360 {lab=vcas}
N -620 -360 -620 -330 {lab=vcas}
N -620 -270 -620 -255 {lab=cmid}
N -620 -255 -620 -240 {lab=cmid}
N -660 -210 -680 -210 {lab=cmid}
N -680 -210 -680 -255 {lab=cmid}
N -680 -255 -620 -255 {lab=cmid}
N 40 -420 110 -420 {lab=p1}
N 110 -420 140 -420 {lab=p1}
N 110 -420 110 -370 {lab=p1}
N 110 -370 180 -370 {lab=p1}
N 180 -390 180 -370 {lab=p1}
N 180 -370 180 -330 {lab=p1}
N 440 -420 490 -420 {lab=p2}
N 490 -420 560 -420 {lab=p2}
N 490 -420 490 -370 {lab=p2}
N 490 -370 400 -370 {lab=p2}
N 400 -390 400 -370 {lab=p2}
N 400 -370 400 -330 {lab=p2}
N 180 -270 180 -240 {lab=tail}
N 180 -240 290 -240 {lab=tail}
N 290 -240 400 -240 {lab=tail}
N 400 -270 400 -240 {lab=tail}
N 290 -240 290 -210 {lab=tail}
N 0 -390 0 -290 {lab=n1}
N 0 -290 0 -250 {lab=n1}
N 40 -220 60 -220 {lab=n1}
N 60 -220 60 -290 {lab=n1}
N 60 -290 0 -290 {lab=n1}
N 600 -390 600 -360 {lab=gate}
N 600 -360 600 -330 {lab=gate}
N 600 -270 600 -240 {lab=cb}
N 600 -240 600 -210 {lab=cb}
N 600 -240 720 -240 {lab=cb}
N 720 -240 720 -210 {lab=cb}
N 600 -360 820 -360 {lab=gate}
N 820 -360 820 -330 {lab=gate}
N 820 -360 900 -360 {lab=gate}
N 900 -360 900 -460 {lab=gate}
N 900 -460 960 -460 {lab=gate}
N 1000 -430 1000 -400 {lab=vreg}
N 1000 -400 1000 -370 {lab=vreg}
N 1000 -400 1260 -400 {lab=vreg}
N 1000 -370 1060 -370 {lab=vreg}
N 1060 -370 1120 -370 {lab=vreg}
N 1120 -370 1180 -370 {lab=vreg}
N 1380 -420 1360 -420 {lab=x}
N 1360 -420 1360 -360 {lab=x}
N 1360 -360 1420 -360 {lab=x}
N 1420 -390 1420 -360 {lab=x}
N 1420 -360 1420 -330 {lab=x}
N 1420 -360 1500 -360 {lab=x}
N 1500 -360 1500 -300 {lab=x}
N 1500 -300 1540 -300 {lab=x}
N 1580 -390 1580 -360 {lab=y}
N 1580 -360 1580 -330 {lab=y}
N 1580 -360 1700 -360 {lab=y}
N 1700 -360 1700 -330 {lab=y}
N 1700 -270 1700 -240 {lab=vfb}
N 1700 -240 1700 -210 {lab=vfb}
N 1700 -240 1780 -240 {lab=vfb}
N 1860 -420 1880 -420 {lab=pb}
N 1880 -420 1880 -360 {lab=pb}
N 1880 -360 1820 -360 {lab=pb}
N 1820 -390 1820 -360 {lab=pb}
N 1820 -360 1820 -330 {lab=pb}
C {iopin.sym} -1000 -560 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1000 -520 0 1 {name=p2 lab=vss}
C {opin.sym} 1260 -400 0 0 {name=p3 lab=vreg}
C {ipin.sym} -1000 -400 0 0 {name=p6 lab=vsense}
T {sense chain on its own pin, tied to vreg at the load} -980 -380 0 0 0.2 0.2 {}
C {ipin.sym} -1000 -440 0 0 {name=p5 lab=nref}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -420 0 0 {name=MCASR1
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -720 -420 0 0 {name=l1 sig_type=std_logic lab=p1}
C {lab_pin.sym} -680 -450 2 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -680 -420 2 0 {name=l3 sig_type=std_logic lab=vdd}
T {a quarter of the load pair,} -900 -520 0 0 0.2 0.2 {}
T {6 ua at any input split} -900 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 -420 0 1 {name=MCASR2
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -520 -420 2 0 {name=l4 sig_type=std_logic lab=p2}
C {lab_pin.sym} -560 -450 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -560 -420 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -360 2 0 {name=l7 sig_type=std_logic lab=vcas}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 -300 0 0 {name=MCASD
l=0.13u
w=3.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -660 -300 0 0 {name=l8 sig_type=std_logic lab=vcas}
C {lab_pin.sym} -620 -300 2 0 {name=l9 sig_type=std_logic lab=vss}
T {density of mcg: one vgs of mcg} -580 -310 0 0 0.2 0.2 {}
T {above cmid} -580 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 -210 0 0 {name=MCASM
l=4u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -620 -210 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -620 -180 2 0 {name=l12 sig_type=std_logic lab=vss}
T {mnref's density and length, so cb} -580 -220 0 0 0.2 0.2 {}
T {sits at nref and mxs copies it} -580 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -420 0 1 {name=MP1C
l=0.5u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 0 -450 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -420 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {2x mlp1 into mn1} -180 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -420 0 0 {name=MLP1
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 180 -450 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -420 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {wide for headroom at 1.08 v:} 80 -540 0 0 0.2 0.2 {}
T {vsg near 0.55 v at ss} 80 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -300 0 0 {name=MINB
l=1u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 140 -300 0 0 {name=l17 sig_type=std_logic lab=level}
C {lab_pin.sym} 180 -300 2 0 {name=l18 sig_type=std_logic lab=vss}
T {16 um2: offset 1 mv each; wider} 30 -120 0 0 0.2 0.2 {}
T {costs phase margin at ff_cold} 30 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -420 0 1 {name=MLP2
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 400 -450 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -420 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {pair to mlp1} 340 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -300 0 1 {name=MINF
l=1u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 -300 2 0 {name=l21 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 400 -300 0 0 {name=l22 sig_type=std_logic lab=vss}
T {pair to minb} 330 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 270 -180 0 0 {name=MTAIL
l=4u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 250 -180 0 0 {name=l23 sig_type=std_logic lab=nref}
C {lab_pin.sym} 290 -180 2 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 290 -150 2 0 {name=l25 sig_type=std_logic lab=vss}
T {25 ua: 5 um fingers as mnref} 200 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -220 0 1 {name=MN1
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 0 -220 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -190 0 0 {name=l27 sig_type=std_logic lab=vss}
T {8 um2 pair with mn1o:} -200 -180 0 0 0.2 0.2 {}
T {about 1.3 mv of vreg sigma} -200 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -420 0 0 {name=MP2O
l=0.5u
w=40u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 600 -450 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -420 2 0 {name=l29 sig_type=std_logic lab=vdd}
T {5x mlp2: 62 ua, equal to} 620 -540 0 0 0.2 0.2 {}
T {mn1o plus mxs at balance} 620 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -300 0 0 {name=MCG
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 560 -300 0 0 {name=l30 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 600 -300 2 0 {name=l31 sig_type=std_logic lab=vss}
T {current buffer for mcc and mcv:} 620 -310 0 0 0.2 0.2 {}
T {1.2 ms at 62 ua} 620 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -180 0 0 {name=MN1O
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 560 -180 0 0 {name=l32 sig_type=std_logic lab=n1}
C {lab_pin.sym} 600 -180 2 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -150 2 0 {name=l34 sig_type=std_logic lab=vss}
T {pair to mn1} 480 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -180 0 1 {name=MXS
l=4u
w=60u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 760 -180 2 0 {name=l35 sig_type=std_logic lab=nref}
C {lab_pin.sym} 720 -180 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -150 0 0 {name=l37 sig_type=std_logic lab=vss}
T {37 ua more through mcg} 660 -120 0 0 0.2 0.2 {}
T {raises the buffer's gm} 660 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -180 0 0 {name=MCV
l=1u
w=300u
ng=30
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 840 -180 0 0 {name=l38 sig_type=std_logic lab=cb}
C {lab_pin.sym} 880 -210 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -180 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -150 2 0 {name=l41 sig_type=std_logic lab=vdd}
T {3 pf feedforward: lifts the gate} 800 -80 0 0 0.2 0.2 {}
T {with vdd a little more than 1:1} 800 -60 0 0 0.2 0.2 {}
T {to cancel mpass gds at 10 mhz} 800 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -180 0 0 {name=MCC
l=1u
w=100u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 980 -180 0 0 {name=l42 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1020 -210 2 0 {name=l43 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1020 -180 2 0 {name=l44 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1020 -150 2 0 {name=l45 sig_type=std_logic lab=vreg}
T {1 pf current-buffer compensation:} 1060 -200 0 0 0.2 0.2 {}
T {splits the output pole} 1060 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -300 0 1 {name=MPD
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 -300 2 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -300 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -270 0 0 {name=l48 sig_type=std_logic lab=vss}
T {1 to 4 ua and needs no bias,} 910 -330 0 0 0.2 0.2 {}
T {so mpass defaults to on} 910 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -460 0 1 {name=MGATECAP
l=0.5u
w=6000u
ng=600
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 -490 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -460 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -430 0 0 {name=l51 sig_type=std_logic lab=vdd}
T {about 28 pf to vdd holds vsg of} 700 -580 0 0 0.2 0.2 {}
T {mpass at 500 mhz against its drain;} 700 -560 0 0 0.2 0.2 {}
T {l=0.5u keeps the channel quasi-static} 700 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -460 0 0 {name=MPASS
l=0.18u
w=4000u
ng=400
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1000 -490 2 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 -460 2 0 {name=l53 sig_type=std_logic lab=vdd}
T {1.1 ohm at ss_hot, gate at 0: 13 mv} 1030 -540 0 0 0.2 0.2 {}
T {at 12 ma; l=0.18u cuts gds by a} 1030 -520 0 0 0.2 0.2 {}
T {quarter against 0.13u at 1.2 v} 1030 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -340 0 0 {name=CDEC1
model=cap_cmim
w=49u
l=49u
m=1
spiceprefix=X}
C {lab_pin.sym} 1000 -310 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1060 -340 0 0 {name=CDEC2
model=cap_cmim
w=49u
l=49u
m=1
spiceprefix=X}
C {lab_pin.sym} 1060 -310 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1120 -340 0 0 {name=CDEC3
model=cap_cmim
w=49u
l=49u
m=1
spiceprefix=X}
C {lab_pin.sym} 1120 -310 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1180 -340 0 0 {name=CDEC4
model=cap_cmim
w=49u
l=49u
m=1
spiceprefix=X}
C {lab_pin.sym} 1180 -310 0 0 {name=l57 sig_type=std_logic lab=vss}
T {14.4 pf in 9604 um2, with the line's 20 pf:} 1000 -280 0 0 0.2 0.2 {}
T {500 mhz rejection sets it, the split output} 1000 -260 0 0 0.2 0.2 {}
T {pole keeps 64 degrees at ff_cold} 1000 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -420 0 0 {name=MC
l=0.13u
w=4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1420 -450 2 0 {name=l58 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 1420 -420 2 0 {name=l59 sig_type=std_logic lab=vsense}
T {diode c: 38 ua/um, short like m5;} 1280 -540 0 0 0.2 0.2 {}
T {4.5 mv of the 5.4 mv vreg sigma} 1280 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=MCSINK
l=4u
w=250u
ng=50
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1380 -300 0 0 {name=l60 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1420 -300 2 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -270 2 0 {name=l62 sig_type=std_logic lab=vss}
T {150 ua copy of mnref} 1300 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -420 0 0 {name=MYSRC
l=1u
w=12u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1540 -420 0 0 {name=l63 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1580 -450 2 0 {name=l64 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 1580 -420 2 0 {name=l65 sig_type=std_logic lab=vsense}
T {6x mpb: feeds md and rm} 1600 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -300 0 0 {name=MD
l=0.13u
w=30u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1580 -300 2 0 {name=l66 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 1580 -270 2 0 {name=l67 sig_type=std_logic lab=vss}
T {follower d: 1.75 ua/um, well on vsense} 1460 -230 0 0 0.2 0.2 {}
T {as in the c minus d prototype} 1460 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 -300 0 0 {name=RM
w=0.5u
l=12.7u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {93 mv at tt with 14 ua;} 1720 -320 0 0 0.2 0.2 {}
T {centres vreg on the corner targets} 1720 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 -240 2 0 {name=l68 sig_type=std_logic lab=vfb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -180 0 0 {name=MMSINK
l=4u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1660 -180 0 0 {name=l69 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1700 -180 2 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 -150 2 0 {name=l71 sig_type=std_logic lab=vss}
T {i_m, 14 ua} 1720 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -420 0 1 {name=MPB
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1820 -450 0 0 {name=l72 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 1820 -420 0 0 {name=l73 sig_type=std_logic lab=vsense}
T {l=1u: saturated with the} 1880 -480 0 0 0.2 0.2 {}
T {0.27 v left to mysrc} 1880 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 -300 0 1 {name=MPBSINK
l=4u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1860 -300 2 0 {name=l74 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1820 -300 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -270 0 0 {name=l76 sig_type=std_logic lab=vss}
T {13 ua reference} 1880 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 110 -370 0 0 {name=l77 sig_type=std_logic lab=p1}
C {lab_pin.sym} 490 -370 2 0 {name=l78 sig_type=std_logic lab=p2}
C {lab_pin.sym} 60 -290 2 0 {name=l79 sig_type=std_logic lab=n1}
C {lab_pin.sym} 290 -240 2 0 {name=l80 sig_type=std_logic lab=tail}
C {lab_pin.sym} 720 -240 2 0 {name=l81 sig_type=std_logic lab=cb}
C {lab_pin.sym} 900 -360 2 0 {name=l82 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1500 -360 2 0 {name=l83 sig_type=std_logic lab=x}
C {lab_pin.sym} 1700 -360 2 0 {name=l84 sig_type=std_logic lab=y}
C {lab_pin.sym} 1880 -360 2 0 {name=l85 sig_type=std_logic lab=pb}
C {lab_pin.sym} -620 -255 2 0 {name=l10 sig_type=std_logic lab=cmid}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -420 0 0 {name=MRPD
l=2u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -380 -420 0 0 {name=l_MRPD_g sig_type=std_logic lab=rpd}
C {lab_pin.sym} -340 -450 2 0 {name=l_MRPD_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} -340 -420 2 0 {name=l_MRPD_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} -340 -390 2 0 {name=l_MRPD_d sig_type=std_logic lab=rpd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -420 0 0 {name=MRPO
l=2u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -220 -420 0 0 {name=l_MRPO_g sig_type=std_logic lab=rpd}
C {lab_pin.sym} -180 -450 2 0 {name=l_MRPO_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -420 2 0 {name=l_MRPO_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -390 2 0 {name=l_MRPO_d sig_type=std_logic lab=level}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 -300 0 0 {name=MRSINK
l=4u
w=200u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -380 -300 0 0 {name=l_MRSINK_g sig_type=std_logic lab=nref}
C {lab_pin.sym} -340 -330 2 0 {name=l_MRSINK_d sig_type=std_logic lab=rpd}
C {lab_pin.sym} -340 -300 2 0 {name=l_MRSINK_b sig_type=std_logic lab=vss}
C {lab_pin.sym} -340 -270 2 0 {name=l_MRSINK_s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -300 0 0 {name=MRREP
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -220 -300 0 0 {name=l_MRREP_g sig_type=std_logic lab=level}
C {lab_pin.sym} -180 -330 2 0 {name=l_MRREP_d sig_type=std_logic lab=level}
C {lab_pin.sym} -180 -300 2 0 {name=l_MRREP_b sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -270 2 0 {name=l_MRREP_s sig_type=std_logic lab=vss}
T {replica of the cells' input level, as vbias's:} -420 -560 0 0 0.2 0.2 {}
T {125 ua into mrrep at m1's density; fed from vdd} -420 -540 0 0 0.2 0.2 {}
T {so that vreg does not pass through vbias} -420 -520 0 0 0.2 0.2 {}
T {l=4u like mnref: 125 ua copy} -420 -230 0 0 0.2 0.2 {}
