v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -500 -640 -100 -640 {lab=vdd}
N -100 -640 380 -640 {lab=vdd}
N 380 -640 420 -640 {lab=vdd}
N 420 -640 920 -640 {lab=vdd}
N 920 -640 960 -640 {lab=vdd}
N 960 -640 1320 -640 {lab=vdd}
N 1320 -640 1360 -640 {lab=vdd}
N 1360 -640 1720 -640 {lab=vdd}
N 1720 -640 1760 -640 {lab=vdd}
N 1760 -640 2120 -640 {lab=vdd}
N 2120 -640 2160 -640 {lab=vdd}
N 2160 -640 2520 -640 {lab=vdd}
N 2520 -640 2560 -640 {lab=vdd}
N -500 640 -60 640 {lab=vss}
N -60 640 -20 640 {lab=vss}
N -20 640 160 640 {lab=vss}
N 160 640 420 640 {lab=vss}
N 420 640 460 640 {lab=vss}
N 460 640 920 640 {lab=vss}
N 920 640 960 640 {lab=vss}
N 960 640 1320 640 {lab=vss}
N 1320 640 1360 640 {lab=vss}
N 1360 640 1560 640 {lab=vss}
N -500 260 -20 260 {lab=iref}
N -20 260 -20 300 {lab=iref}
N -20 300 -20 330 {lab=iref}
N -20 300 60 300 {lab=iref}
N 60 300 60 360 {lab=iref}
N 20 360 60 360 {lab=iref}
N 60 360 380 360 {lab=iref}
N -20 360 -60 360 {lab=vss}
N -20 390 -20 420 {lab=nref}
N -20 420 -20 450 {lab=nref}
N -20 420 60 420 {lab=nref}
N 60 420 60 480 {lab=nref}
N 20 480 60 480 {lab=nref}
N 60 480 160 480 {lab=nref}
N 160 480 260 480 {lab=nref}
N 260 480 380 480 {lab=nref}
N 160 480 160 530 {lab=nref}
N 160 590 160 640 {lab=vss}
N -20 510 -20 640 {lab=vss}
N -20 480 -60 480 {lab=vss}
N -60 480 -60 640 {lab=vss}
N 420 360 460 360 {lab=vss}
N 420 390 420 420 {lab=ncopy}
N 420 420 420 450 {lab=ncopy}
N 420 510 420 640 {lab=vss}
N 420 480 460 480 {lab=vss}
N 460 480 460 640 {lab=vss}
N 920 510 920 640 {lab=vss}
N 920 480 960 480 {lab=vss}
N 960 480 960 640 {lab=vss}
N 880 480 840 480 {lab=nref}
N 920 450 920 400 {lab=ipull}
N 1320 510 1320 640 {lab=vss}
N 1320 480 1360 480 {lab=vss}
N 1360 480 1360 640 {lab=vss}
N 1280 480 1240 480 {lab=nref}
N 1320 450 1320 400 {lab=itail}
N 420 -570 420 -640 {lab=vdd}
N 420 -540 380 -540 {lab=vdd}
N 380 -540 380 -640 {lab=vdd}
N 420 -510 420 -480 {lab=pgate}
N 420 -480 500 -480 {lab=pgate}
N 500 -480 500 -540 {lab=pgate}
N 460 -540 500 -540 {lab=pgate}
N 500 -540 880 -540 {lab=pgate}
N 420 -480 420 -420 {lab=pgate}
N 420 -420 420 330 {lab=pgate}
N -100 -420 420 -420 {lab=pgate}
N -100 -450 -100 -420 {lab=pgate}
N -100 -510 -100 -640 {lab=vdd}
N 920 -570 920 -640 {lab=vdd}
N 920 -540 960 -540 {lab=vdd}
N 960 -540 960 -640 {lab=vdd}
N 920 -510 920 -440 {lab=ibias}
N 920 -440 1120 -440 {lab=ibias}
N 1120 -440 1320 -440 {lab=ibias}
N 1120 -440 1120 -410 {lab=ibias}
N 1320 -510 1320 -440 {lab=ibias}
N 1320 -440 1320 -400 {lab=ibias}
N 1320 -570 1320 -640 {lab=vdd}
N 1320 -540 1360 -540 {lab=vdd}
N 1360 -540 1360 -640 {lab=vdd}
N 1280 -540 1240 -540 {lab=pgate}
N 1720 -570 1720 -640 {lab=vdd}
N 1720 -540 1760 -540 {lab=vdd}
N 1760 -540 1760 -640 {lab=vdd}
N 1680 -540 1640 -540 {lab=pgate}
N 1720 -510 1720 -440 {lab=icas}
N 2120 -570 2120 -640 {lab=vdd}
N 2120 -540 2160 -540 {lab=vdd}
N 2160 -540 2160 -640 {lab=vdd}
N 2080 -540 2040 -540 {lab=pgate}
N 2120 -510 2120 -440 {lab=icopy}
N 2520 -570 2520 -640 {lab=vdd}
N 2520 -540 2560 -540 {lab=vdd}
N 2560 -540 2560 -640 {lab=vdd}
N 2480 -540 2440 -540 {lab=pgate}
N 2520 -510 2520 -440 {lab=isink}
N 2720 -200 2800 -200 {lab=ibias}
N 2720 -160 2800 -160 {lab=icas}
N 2720 -120 2800 -120 {lab=ipull}
N 2720 -80 2800 -80 {lab=itail}
N 2720 -40 2800 -40 {lab=icopy}
N 2720 0 2800 0 {lab=isink}
C {ipin.sym} -500 260 0 0 {name=p1 lab=iref}
C {opin.sym} 2800 -200 0 0 {name=p2 lab=ibias}
C {opin.sym} 2800 -160 0 0 {name=p3 lab=icas}
C {opin.sym} 2800 -120 0 0 {name=p4 lab=ipull}
C {opin.sym} 2800 -80 0 0 {name=p5 lab=itail}
C {opin.sym} 2800 -40 0 0 {name=p6 lab=icopy}
C {opin.sym} 2800 0 0 0 {name=p7 lab=isink}
C {opin.sym} 2800 40 0 0 {name=p10 lab=nref}
C {iopin.sym} -500 -640 0 1 {name=p8 lab=vdd}
C {iopin.sym} -500 640 0 1 {name=p9 lab=vss}
C {lab_pin.sym} 2720 -200 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2720 -160 0 0 {name=l2 sig_type=std_logic lab=icas}
C {lab_pin.sym} 2720 -120 0 0 {name=l3 sig_type=std_logic lab=ipull}
C {lab_pin.sym} 2720 -80 0 0 {name=l4 sig_type=std_logic lab=itail}
C {lab_pin.sym} 2720 -40 0 0 {name=l5 sig_type=std_logic lab=icopy}
C {lab_pin.sym} 2720 0 0 0 {name=l6 sig_type=std_logic lab=isink}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 1 {name=MNREFC
l=2u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -60 360 0 0 {name=l7 sig_type=std_logic lab=vss}
T {stacked diode sets the cascode gate} -150 365 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 1 {name=MNREF
l=4u
w=80u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {50 ua in 16 fingers of 5u/4u: four times the area for vbias} -150 485 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 160 560 0 0 {name=CNGATE
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {lab_wire.sym} 260 480 0 0 {name=l8 sig_type=std_logic lab=nref}
T {0.5 pf: small for a fast start} 140 600 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 360 0 0 {name=MNCOPYC
l=2u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 460 360 2 0 {name=l9 sig_type=std_logic lab=vss}
T {cascode: mncopy sees the vds of mnref} 500 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=MNCOPY
l=4u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 420 420 2 0 {name=l10 sig_type=std_logic lab=ncopy}
T {2 units: 25 ua into the pmos diode} 500 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 480 0 0 {name=MNPULL
l=4u
w=160u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 840 480 0 0 {name=l11 sig_type=std_logic lab=nref}
C {lab_pin.sym} 920 400 2 0 {name=l12 sig_type=std_logic lab=ipull}
T {8 units: 62.5 ua replica plus icas} 820 510 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 480 0 0 {name=MNTAIL
l=4u
w=48u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1240 480 0 0 {name=l13 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1320 400 2 0 {name=l14 sig_type=std_logic lab=itail}
T {30 ua, long and wide for 0.15 v} 1220 510 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -540 0 1 {name=MPDIODE
l=1u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {weak inversion: icas works 0.1 v from vdd} 340 -600 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 -480 2 0 {name=CPGATE
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {lab_wire.sym} 200 -420 0 0 {name=l15 sig_type=std_logic lab=pgate}
T {0.5 pf to vdd: fast start, follows vdd} -200 -470 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -540 0 0 {name=MPBIAS1
l=1u
w=100u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {5 units each: 125 ua in all} 940 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -540 0 0 {name=MPBIAS2
l=1u
w=100u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1240 -540 0 0 {name=l16 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1320 -400 2 0 {name=l17 sig_type=std_logic lab=ibias}
T {5 units each: 125 ua in all} 1340 -490 0 0 0.2 0.2 {}
C {devices/capa.sym} 1120 -380 0 0 {name=CWIBIAS
m=1
value=5f
lvs_ignore=open}
C {lab_pin.sym} 1120 -350 0 0 {name=l18 sig_type=std_logic lab=vss}
T {estimated ibias wire} 1100 -320 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -540 0 0 {name=MPCAS
l=1u
w=60u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1640 -540 0 0 {name=l19 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1720 -440 2 0 {name=l20 sig_type=std_logic lab=icas}
T {3 units: about 32 ua left at 0.1 v} 1740 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -540 0 0 {name=MPCOPY
l=1u
w=235u
ng=47
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2040 -540 0 0 {name=l21 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2120 -440 2 0 {name=l22 sig_type=std_logic lab=icopy}
T {11.75 units: 125 ua copy diode, 22 ua replica} 2140 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -540 0 0 {name=MPSINK
l=1u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2440 -540 0 0 {name=l23 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2520 -440 2 0 {name=l24 sig_type=std_logic lab=isink}
T {1 unit: 12.5 ua into the sink diode} 2540 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -540 0 0 {name=MPBIAS3
l=1u
w=150u
ng=30
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1480 -540 0 0 {name=l_mpbias3_g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1520 -570 2 0 {name=l_mpbias3_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -540 2 0 {name=l_mpbias3_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -510 2 0 {name=l_mpbias3_d sig_type=std_logic lab=ibias}
T {third part of ibias: 219 ua feeds the replica's three strings} 1440 -620 0 0 0.2 0.2 {}
