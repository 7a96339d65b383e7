v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=sense}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=vbias}
C {opin.sym} -300 -320 0 0 {name=p3 lab=vratio}
C {iopin.sym} -300 -280 0 0 {name=p4 lab=itail}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RSENSE
w=0.5u
l=32u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=sense}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=sensed}
T {18 k with csense: 34 mhz, rf 30 db down at 1 ghz} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CSENSE
model=cap_cmim
w=13.3u
l=13.3u
m=1
spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=sensed}
C {lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {0.27 pf: sense pole} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MINSENSE
l=1u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 270 2 0 {name=l5 sig_type=std_logic lab=mirror_sense}
C {lab_pin.sym} -20 300 0 0 {name=l6 sig_type=std_logic lab=sensed}
C {lab_pin.sym} 20 330 2 0 {name=l7 sig_type=std_logic lab=itail}
C {lab_pin.sym} 20 300 2 0 {name=l8 sig_type=std_logic lab=vss}
T {moderate inversion: tail 0.2 v at ss_cold} -20 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MINBIAS
l=1u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 320 270 2 0 {name=l9 sig_type=std_logic lab=mirror_bias}
C {lab_pin.sym} 280 300 0 0 {name=l10 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 320 330 2 0 {name=l11 sig_type=std_logic lab=itail}
C {lab_pin.sym} 320 300 2 0 {name=l12 sig_type=std_logic lab=vss}
T {pair to minsense, 4 um2 for offset} 280 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MLOADSENSE
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 570 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l14 sig_type=std_logic lab=mirror_sense}
C {lab_pin.sym} 20 630 2 0 {name=l15 sig_type=std_logic lab=mirror_sense}
C {lab_pin.sym} 20 600 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {vsg low enough for 1.08 v} -20 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MLOADBIAS
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 320 570 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l18 sig_type=std_logic lab=mirror_bias}
C {lab_pin.sym} 320 630 2 0 {name=l19 sig_type=std_logic lab=mirror_bias}
C {lab_pin.sym} 320 600 2 0 {name=l20 sig_type=std_logic lab=vdd}
T {pair to mloadsense} 280 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MCOPYSENSE
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 620 570 2 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l22 sig_type=std_logic lab=mirror_sense}
C {lab_pin.sym} 620 630 2 0 {name=l23 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 620 600 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {half copy: halves cc} 580 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MSOURCE
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 920 570 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=l26 sig_type=std_logic lab=mirror_bias}
C {lab_pin.sym} 920 630 2 0 {name=l27 sig_type=std_logic lab=vratio}
C {lab_pin.sym} 920 600 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {half copy: top at vdd - 0.2 v} 880 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MSINKDIODE
l=2u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 620 270 2 0 {name=l29 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 580 300 0 0 {name=l30 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 620 330 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 2 0 {name=l32 sig_type=std_logic lab=vss}
T {weak inversion: low vgs} 580 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MSINK
l=2u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 270 2 0 {name=l33 sig_type=std_logic lab=vratio}
C {lab_pin.sym} 880 300 0 0 {name=l34 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 920 330 2 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 300 2 0 {name=l36 sig_type=std_logic lab=vss}
T {saturated down to 0.1 v} 880 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=CC
model=cap_cmim
w=42u
l=42u
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l37 sig_type=std_logic lab=vratio}
C {lab_pin.sym} 1200 330 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {2.7 pf: 5 mhz unity gain at ss_cold, to vdd as m4r source} 1180 350 0 0 0.2 0.2 {}
