v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -860 -440 -400 -440 {lab=vdd}
N -400 -440 -200 -440 {lab=vdd}
N -200 -440 0 -440 {lab=vdd}
N 0 -440 200 -440 {lab=vdd}
N 200 -440 400 -440 {lab=vdd}
N 400 -440 600 -440 {lab=vdd}
N 600 -440 800 -440 {lab=vdd}
N -400 -440 -400 -370 {lab=vdd}
N -200 -440 -200 -370 {lab=vdd}
N 0 -440 0 -370 {lab=vdd}
N 200 -440 200 -370 {lab=vdd}
N 400 -440 400 -370 {lab=vdd}
N 600 -440 600 -370 {lab=vdd}
N 800 -440 800 -230 {lab=vdd}
N -860 440 -640 440 {lab=vss}
N -640 440 400 440 {lab=vss}
N 400 440 600 440 {lab=vss}
N 400 370 400 440 {lab=vss}
N 600 370 600 440 {lab=vss}
N -860 -260 -640 -260 {lab=sense}
N -640 -200 -640 -180 {lab=sensed}
N -640 -180 -640 -160 {lab=sensed}
N -640 -180 -560 -180 {lab=sensed}
N -640 -100 -640 440 {lab=vss}
N -860 -20 -780 -20 {lab=vbias}
N -860 60 -780 60 {lab=itail}
N -440 -340 -480 -340 {lab=mirror_sense}
N -480 -340 -480 -280 {lab=mirror_sense}
N -480 -280 -400 -280 {lab=mirror_sense}
N -400 -310 -400 -280 {lab=mirror_sense}
N -400 -280 -200 -280 {lab=mirror_sense}
N -200 -310 -200 -280 {lab=mirror_sense}
N -400 -280 -400 -130 {lab=mirror_sense}
N 0 -310 0 -280 {lab=mirror_bias}
N 0 -280 200 -280 {lab=mirror_bias}
N 200 -310 200 -280 {lab=mirror_bias}
N 200 -280 280 -280 {lab=mirror_bias}
N 200 -280 200 -130 {lab=mirror_bias}
N 240 -340 280 -340 {lab=mirror_bias}
N 280 -340 280 -280 {lab=mirror_bias}
N 280 -340 360 -340 {lab=mirror_bias}
N -400 -70 -400 -20 {lab=itail}
N -400 -20 -100 -20 {lab=itail}
N -100 -20 200 -20 {lab=itail}
N 200 -20 200 -70 {lab=itail}
N -100 -20 -100 40 {lab=itail}
N 400 -310 400 260 {lab=sink_gate}
N 400 260 400 310 {lab=sink_gate}
N 400 260 500 260 {lab=sink_gate}
N 500 260 500 340 {lab=sink_gate}
N 440 340 500 340 {lab=sink_gate}
N 500 340 560 340 {lab=sink_gate}
N 600 -310 600 0 {lab=vtrim}
N 600 0 600 310 {lab=vtrim}
N 600 0 800 0 {lab=vtrim}
N 800 -170 800 0 {lab=vtrim}
N 800 0 900 0 {lab=vtrim}
C {ipin.sym} -860 -260 0 0 {name=p1 lab=sense}
C {ipin.sym} -860 -20 0 0 {name=p2 lab=vbias}
C {opin.sym} 900 0 0 0 {name=p3 lab=vtrim}
C {iopin.sym} -860 60 0 1 {name=p4 lab=itail}
C {iopin.sym} -860 -440 0 1 {name=p5 lab=vdd}
C {iopin.sym} -860 440 0 1 {name=p6 lab=vss}
C {lab_pin.sym} -780 -20 2 0 {name=l1 sig_type=std_logic lab=vbias}
C {lab_pin.sym} -780 60 2 0 {name=l2 sig_type=std_logic lab=itail}
C {sg13g2_pr/rppd.sym} -640 -230 0 0 {name=RSENSE
w=0.5u
l=2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {with the 13.5 k of the averaging resistors and csense: about 40 mhz} -860 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -640 -130 0 0 {name=CSENSE
model=cap_cmim
w=13.3u
l=13.3u
m=1
spiceprefix=X}
T {0.27 pf: sense pole} -620 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} -560 -180 2 0 {name=l3 sig_type=std_logic lab=sensed}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -100 0 0 {name=MINSENSE
l=4u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -440 -100 0 0 {name=l4 sig_type=std_logic lab=sensed}
C {lab_pin.sym} -400 -100 2 0 {name=l5 sig_type=std_logic lab=vss}
T {32 um2 at w/l = 2: low offset, low gm for the slew} -380 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -100 0 1 {name=MINBIAS
l=4u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 240 -100 2 0 {name=l6 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 200 -100 0 0 {name=l7 sig_type=std_logic lab=vss}
T {pair to minsense} 220 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 40 2 0 {name=l8 sig_type=std_logic lab=itail}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -340 0 0 {name=MLOADSENSE
l=2u
w=16u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -400 -340 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 -340 0 0 {name=l10 sig_type=std_logic lab=mirror_sense}
T {diode, 1u fingers as cross and copy, 2u long for matching} -380 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -340 0 0 {name=MCROSSSENSE
l=2u
w=12u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -240 -340 0 0 {name=l11 sig_type=std_logic lab=mirror_bias}
C {lab_pin.sym} -200 -340 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {3/4 of the diode: gain x4, far from latch} -180 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -340 0 1 {name=MCROSSBIAS
l=2u
w=12u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 40 -340 2 0 {name=l13 sig_type=std_logic lab=mirror_sense}
C {lab_pin.sym} 0 -340 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {pair to mcrosssense} 20 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -340 0 1 {name=MLOADBIAS
l=2u
w=16u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 200 -340 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -280 0 0 {name=l22 sig_type=std_logic lab=mirror_bias}
T {pair to mloadsense} 220 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -340 0 0 {name=MCOPYBIAS
l=2u
w=1.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 400 -340 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {3/32 copy into the sink diode} 420 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -340 0 0 {name=MSOURCE
l=2u
w=1.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 560 -340 0 0 {name=l17 sig_type=std_logic lab=mirror_sense}
C {lab_pin.sym} 600 -340 2 0 {name=l18 sig_type=std_logic lab=vdd}
T {3/32 copy, long devices: unity gain near 2 mhz} 620 -420 0 0 0.2 0.2 {}
T {where the rail is still stiff, and 1 v/us of slew} 620 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 340 0 1 {name=MSINKDIODE
l=4u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 400 340 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 260 2 0 {name=l20 sig_type=std_logic lab=sink_gate}
T {weak inversion: saturated down to 0.15 v} 260 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 340 0 0 {name=MSINK
l=4u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 600 340 2 0 {name=l21 sig_type=std_logic lab=vss}
T {pair to msinkdiode} 620 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -200 2 0 {name=CC
model=cap_cmim
w=42u
l=42u
m=1
spiceprefix=X}
T {2.7 pf to the rail: mt's gate follows its source} 820 -330 0 0 0.2 0.2 {}
