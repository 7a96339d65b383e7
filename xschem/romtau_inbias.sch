v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1300 -640 300 -640 {lab=vdd}
N 300 -640 720 -640 {lab=vdd}
N 720 -640 760 -640 {lab=vdd}
N 760 -640 1500 -640 {lab=vdd}
N 1500 -640 2900 -640 {lab=vdd}
N 2900 -640 3700 -640 {lab=vdd}
N 3700 -640 4200 -640 {lab=vdd}
N 4200 -640 4900 -640 {lab=vdd}
N -1300 640 -1200 640 {lab=vss}
N -1200 640 -1000 640 {lab=vss}
N -1000 640 -800 640 {lab=vss}
N -800 640 -480 640 {lab=vss}
N -480 640 -440 640 {lab=vss}
N -440 640 -200 640 {lab=vss}
N -200 640 500 640 {lab=vss}
N 500 640 1720 640 {lab=vss}
N 1720 640 1760 640 {lab=vss}
N 1760 640 2240 640 {lab=vss}
N 2240 640 2280 640 {lab=vss}
N 2280 640 2470 640 {lab=vss}
N 2470 640 2510 640 {lab=vss}
N 2510 640 3700 640 {lab=vss}
N 3700 640 3740 640 {lab=vss}
N 3740 640 4200 640 {lab=vss}
N 4200 640 4900 640 {lab=vss}
N -1300 -240 -1220 -240 {lab=ibias}
N -1300 -200 -1220 -200 {lab=icas}
N -1300 -160 -1220 -160 {lab=ipull}
N -1300 -120 -1220 -120 {lab=icopy}
N -1300 -80 -1220 -80 {lab=isink}
N 4920 -400 5000 -400 {lab=x0}
N 4920 -360 5000 -360 {lab=vbias}
N 4920 -320 5000 -320 {lab=vcancel}
N 4920 -280 5000 -280 {lab=vcas}
N 4920 -240 5000 -240 {lab=vcasp}
N 4920 -200 5000 -200 {lab=vlead}
N -1300 -400 -1000 -400 {lab=rfin}
N -1000 -400 -700 -400 {lab=rfin}
N -1000 -400 -1000 -330 {lab=rfin}
N -700 -400 -700 -330 {lab=rfin}
N -1000 -270 -1000 -220 {lab=x0}
N -700 -270 -700 -220 {lab=x0}
N -1000 -220 -700 -220 {lab=x0}
N -700 -220 -600 -220 {lab=x0}
N -700 -220 -700 -150 {lab=x0}
N -700 -90 -700 -60 {lab=filtered}
C {lab_pin.sym} -480 470 2 0 {name=l_rep1s sig_type=std_logic lab=rs1a}
N -480 440 -440 440 {lab=vss}
N -440 440 -440 640 {lab=vss}
N -520 440 -540 440 {lab=ibias}
N -540 440 -540 380 {lab=ibias}
N -540 380 -480 380 {lab=ibias}
N -480 410 -480 380 {lab=ibias}
N -480 380 -480 300 {lab=ibias}
N -480 300 -480 260 {lab=ibias}
N -480 300 -200 300 {lab=ibias}
N -200 300 -200 330 {lab=ibias}
N -200 390 -200 420 {lab=filtered}
N -200 420 -200 450 {lab=filtered}
N -200 510 -200 640 {lab=vss}
N -200 420 200 420 {lab=filtered}
N 200 390 200 420 {lab=filtered}
N 200 420 260 420 {lab=filtered}
N 200 330 200 300 {lab=vbias}
N 200 300 500 300 {lab=vbias}
N 500 300 500 330 {lab=vbias}
N 500 390 500 640 {lab=vss}
N 500 300 580 300 {lab=vbias}
N 300 -550 300 -640 {lab=vdd}
N 300 -490 300 -450 {lab=vcancel}
N 300 -450 300 -420 {lab=vcancel}
N 300 -450 380 -450 {lab=vcancel}
N 300 -360 300 -320 {lab=ibias}
N 720 -570 720 -640 {lab=vdd}
N 720 -540 760 -540 {lab=vdd}
N 760 -540 760 -640 {lab=vdd}
N 680 -540 660 -540 {lab=ipull}
N 660 -540 660 -480 {lab=ipull}
N 660 -480 720 -480 {lab=ipull}
N 720 -510 720 -480 {lab=ipull}
N 720 -480 720 -420 {lab=ipull}
N 720 -420 980 -420 {lab=ipull}
N 980 -420 1020 -420 {lab=ipull}
N 980 -420 980 -380 {lab=ipull}
N 1020 -450 1060 -450 {lab=vss}
N 980 -450 960 -450 {lab=icas}
N 960 -450 960 -500 {lab=icas}
N 960 -500 1020 -500 {lab=icas}
N 1020 -480 1020 -500 {lab=icas}
N 1020 -500 1020 -560 {lab=icas}
N 1020 -560 1020 -600 {lab=icas}
N 1020 -560 1200 -560 {lab=icas}
N 1200 -560 1200 -530 {lab=icas}
N 1200 -470 1200 -440 {lab=vcas}
N 1200 -440 1500 -440 {lab=vcas}
N 1500 -570 1500 -640 {lab=vdd}
N 1500 -510 1500 -440 {lab=vcas}
N 1500 -440 1580 -440 {lab=vcas}
N 1720 470 1720 640 {lab=vss}
N 1720 440 1760 440 {lab=vss}
N 1760 440 1760 640 {lab=vss}
N 1680 440 1660 440 {lab=icopy}
N 1660 440 1660 380 {lab=icopy}
N 1660 380 1720 380 {lab=icopy}
N 1720 410 1720 380 {lab=icopy}
N 1720 380 1720 300 {lab=icopy}
N 1720 300 1720 260 {lab=icopy}
N 1720 300 2470 300 {lab=icopy}
N 2470 300 2510 300 {lab=icopy}
N 2470 330 2470 300 {lab=icopy}
N 2470 360 2510 360 {lab=icopy}
N 2510 360 2510 300 {lab=icopy}
N 2430 360 2410 360 {lab=caspdc}
N 2410 360 2410 420 {lab=caspdc}
N 2410 420 2470 420 {lab=caspdc}
N 2470 390 2470 420 {lab=caspdc}
N 2470 420 2470 480 {lab=caspdc}
N 2470 480 2470 510 {lab=caspdc}
N 2470 570 2470 640 {lab=vss}
N 2470 540 2510 540 {lab=vss}
N 2510 540 2510 640 {lab=vss}
N 2320 540 2360 540 {lab=isink}
N 2360 540 2430 540 {lab=isink}
N 2280 510 2280 490 {lab=isink}
N 2280 490 2360 490 {lab=isink}
N 2360 490 2360 540 {lab=isink}
N 2280 490 2280 460 {lab=isink}
N 2280 570 2280 640 {lab=vss}
N 2280 540 2240 540 {lab=vss}
N 2240 540 2240 640 {lab=vss}
N 2470 480 2700 480 {lab=caspdc}
N 2700 480 2900 480 {lab=caspdc}
N 2900 480 3300 480 {lab=caspdc}
N 2900 450 2900 480 {lab=caspdc}
N 2900 -570 2900 -640 {lab=vdd}
N 2900 -510 2900 -280 {lab=vcasp}
N 2900 -280 2900 -100 {lab=vcasp}
N 2900 -100 2900 100 {lab=vcasp}
N 2900 100 2900 390 {lab=vcasp}
N 2900 -100 2820 -100 {lab=vcasp}
N 2900 -280 3000 -280 {lab=vcasp}
N 3000 -230 3000 -250 {lab=vcasp}
N 3000 -250 3000 -280 {lab=vcasp}
N 2960 -200 2940 -200 {lab=vcasp}
N 2940 -200 2940 -250 {lab=vcasp}
N 2940 -250 3000 -250 {lab=vcasp}
N 3000 -170 3000 -140 {lab=vss}
N 3000 -200 3040 -200 {lab=vss}
N 2900 100 3300 100 {lab=vcasp}
N 3300 270 3300 100 {lab=vcasp}
N 3300 330 3300 480 {lab=caspdc}
N 3300 300 3340 300 {lab=vss}
N 3260 300 3220 300 {lab=start}
N 3700 -570 3700 -640 {lab=vdd}
N 3700 -510 3700 0 {lab=start}
N 3700 0 3700 410 {lab=start}
N 3700 470 3700 640 {lab=vss}
N 3700 440 3740 440 {lab=vss}
N 3740 440 3740 640 {lab=vss}
N 3660 440 3620 440 {lab=isink}
N 4200 -570 4200 -640 {lab=vdd}
N 4200 -510 4200 -420 {lab=vlead}
N 4200 -420 4200 -390 {lab=vlead}
N 4200 -420 4120 -420 {lab=vlead}
N 4200 -330 4200 -280 {lab=leadbias}
N 4200 -280 4200 -250 {lab=leadbias}
N 4200 -190 4200 640 {lab=vss}
N 4200 -280 4350 -280 {lab=leadbias}
N 4350 -280 4500 -280 {lab=leadbias}
N 4500 -280 4500 -250 {lab=leadbias}
N 4500 -190 4500 -160 {lab=vbias}
N -1200 510 -1200 640 {lab=vss}
N -1000 510 -1000 640 {lab=vss}
N -800 510 -800 640 {lab=vss}
C {ipin.sym} -1300 -400 0 0 {name=p1 lab=rfin}
C {opin.sym} 5000 -400 0 0 {name=p2 lab=x0}
C {opin.sym} 5000 -360 0 0 {name=p3 lab=vbias}
C {opin.sym} 5000 -320 0 0 {name=p4 lab=vcancel}
C {opin.sym} 5000 -280 0 0 {name=p5 lab=vcas}
C {opin.sym} 5000 -240 0 0 {name=p6 lab=vcasp}
C {opin.sym} 5000 -200 0 0 {name=p7 lab=vlead}
C {ipin.sym} -1300 -240 0 0 {name=p8 lab=ibias}
C {ipin.sym} -1300 -200 0 0 {name=p9 lab=icas}
C {ipin.sym} -1300 -160 0 0 {name=p10 lab=ipull}
C {ipin.sym} -1300 -120 0 0 {name=p11 lab=icopy}
C {ipin.sym} -1300 -80 0 0 {name=p12 lab=isink}
C {iopin.sym} -1300 -640 0 1 {name=p13 lab=vdd}
C {iopin.sym} -1300 640 0 1 {name=p14 lab=vss}
C {lab_pin.sym} -1220 -240 2 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -1220 -200 2 0 {name=l2 sig_type=std_logic lab=icas}
C {lab_pin.sym} -1220 -160 2 0 {name=l3 sig_type=std_logic lab=ipull}
C {lab_pin.sym} -1220 -120 2 0 {name=l4 sig_type=std_logic lab=icopy}
C {lab_pin.sym} -1220 -80 2 0 {name=l5 sig_type=std_logic lab=isink}
C {lab_pin.sym} 4920 -400 0 0 {name=l6 sig_type=std_logic lab=x0}
C {lab_pin.sym} 4920 -360 0 0 {name=l7 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 4920 -320 0 0 {name=l8 sig_type=std_logic lab=vcancel}
C {lab_pin.sym} 4920 -280 0 0 {name=l9 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 4920 -240 0 0 {name=l10 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 4920 -200 0 0 {name=l11 sig_type=std_logic lab=vlead}
C {sg13g2_pr/cap_cmim.sym} -1000 -300 2 0 {name=CC1
model=cap_cmim
w=57u
l=57u
m=1
spiceprefix=X}
T {half of 9.8 pf: corner 4.7 mhz} -1015 -250 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -700 -300 2 0 {name=CC2
model=cap_cmim
w=57u
l=57u
m=1
spiceprefix=X}
T {half of 9.8 pf: corner 4.7 mhz} -715 -250 0 1 0.2 0.2 {}
C {lab_pin.sym} -600 -220 2 0 {name=l12 sig_type=std_logic lab=x0}
C {sg13g2_pr/rppd.sym} -700 -120 0 0 {name=RB
w=1u
l=9.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -700 -60 2 0 {name=l13 sig_type=std_logic lab=filtered}
T {2.5 k: 50 times the source} -730 -120 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 440 0 0 {name=MREPLICA
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -480 260 2 0 {name=l14 sig_type=std_logic lab=ibias}
T {top of string 1, rest below} -425 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 360 0 0 {name=RF
w=1u
l=1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {330 ohm: keeps the charging tail short} -215 345 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 480 0 0 {name=CF
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X}
T {1 pf: rf ground for rb end} -185 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 360 2 0 {name=RVBIAS
w=1u
l=9.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 260 420 2 0 {name=l15 sig_type=std_logic lab=filtered}
T {10 ns with cvbias: settles before x0} 215 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 360 0 0 {name=CVBIAS
model=cap_cmim
w=51.6u
l=51.6u
m=1
spiceprefix=X}
C {lab_pin.sym} 580 300 2 0 {name=l16 sig_type=std_logic lab=vbias}
T {4 pf: miller feed under 1%} 515 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -520 2 0 {name=CCANCEL
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X}
C {lab_pin.sym} 380 -450 2 0 {name=l17 sig_type=std_logic lab=vcancel}
T {1 pf: corner 0.9 mhz at tt, 0.75 at wcs} 285 -470 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -390 2 0 {name=RCANCEL
w=0.5u
l=330u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 -320 2 0 {name=l18 sig_type=std_logic lab=ibias}
T {175 k: its start-up current goes into the replica, not vbias} 285 -330 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -540 0 0 {name=MPREP
l=0.13u
w=5.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {m4 density at the 84 ua it carries} 645 -520 0 1 0.2 0.2 {}
C {lab_pin.sym} 980 -380 2 0 {name=l19 sig_type=std_logic lab=ipull}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -450 0 0 {name=MNCAS
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 -450 2 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -600 2 0 {name=l21 sig_type=std_logic lab=icas}
T {below m2c density: d2 sits 30 mv under d4} 1075 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -500 0 0 {name=RVCAS
w=1u
l=1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {330 ohm: rf kept off the diode} 1215 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -540 2 0 {name=CVCAS
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1580 -440 2 0 {name=l22 sig_type=std_logic lab=vcas}
T {2 pf to vdd: holds rf, keeps ripple} 1485 -600 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 440 0 0 {name=MNVCOPY
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1720 260 2 0 {name=l23 sig_type=std_logic lab=icopy}
T {4 um diode at the cells' density: the vbias level that feeds mpcasp} 1775 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 360 0 0 {name=MPCASP
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {1/50 of m4r, well on source: dm at out} 2525 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 540 0 1 {name=MNSREF
l=2u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2280 460 2 0 {name=l24 sig_type=std_logic lab=isink}
T {12.5 ua from isink, low density} 2225 590 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 540 0 0 {name=MNSINK
l=2u
w=39.5u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {22 ua, long and wide to sink at 85 mv; width trimmed on k} 2525 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 420 2 0 {name=RCASP
w=0.5u
l=80u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {42 k: 0.7 mhz with ccasp and the m4r gates} 2915 420 0 0 0.2 0.2 {}
C {lab_wire.sym} 2700 480 0 0 {name=l43 sig_type=std_logic lab=caspdc}
C {sg13g2_pr/cap_cmim.sym} 2900 -540 2 0 {name=CCASP
model=cap_cmim
w=58u
l=58u
m=1
spiceprefix=X}
C {lab_pin.sym} 2820 -100 0 0 {name=l25 sig_type=std_logic lab=vcasp}
T {5 pf to vdd: within 9 deg of vdd from 5 mhz} 2885 -470 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 -200 0 0 {name=MCLAMP
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 3000 -140 2 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3040 -200 2 0 {name=l27 sig_type=std_logic lab=vss}
T {drains the power-up kick down to about 0.4 v} 3075 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 300 0 0 {name=MSTART
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 3340 300 2 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 300 0 0 {name=l29 sig_type=std_logic lab=start}
T {wide: shorts rcasp while start is high} 3375 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3700 -540 2 0 {name=CSTART
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X}
C {lab_pin.sym} 3700 0 2 0 {name=l30 sig_type=std_logic lab=start}
T {1 pf: start rises with the vdd ramp} 3685 -470 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 440 0 0 {name=MNSTART
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 3620 440 0 0 {name=l31 sig_type=std_logic lab=isink}
T {1.25 ua: start falls to vss in about 0.9 us} 3775 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 -540 2 0 {name=CLEAD
model=cap_cmim
w=8.75u
l=8.75u
m=1
spiceprefix=X}
C {lab_pin.sym} 4120 -420 0 0 {name=l32 sig_type=std_logic lab=vlead}
T {0.12 pf: lead corner near 1.2 ghz with the msl gates} 4185 -470 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 -360 0 0 {name=RLEAD
w=1u
l=2.7u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {0.8 k: set on the 500 mhz supply rejection} 4170 -355 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 -220 0 0 {name=CLB
model=cap_cmim
w=73u
l=73u
m=1
spiceprefix=X}
T {8 pf: leadbias quiet at 10 and 500 mhz} 4215 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4500 -220 2 0 {name=RLB
w=1u
l=9.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 4500 -160 2 0 {name=l33 sig_type=std_logic lab=vbias}
T {2.5 k: lead current kept out of vbias} 4515 -220 0 0 0.2 0.2 {}
C {lab_wire.sym} 4350 -280 0 0 {name=l44 sig_type=std_logic lab=leadbias}
C {devices/capa.sym} -1200 250 0 0 {name=CWX0
m=1
value=10f
lvs_ignore=open}
C {lab_pin.sym} -1200 220 0 0 {name=l34 sig_type=std_logic lab=x0}
C {lab_pin.sym} -1200 280 0 0 {name=l35 sig_type=std_logic lab=vss}
T {estimated x0 wire} -1185 270 0 0 0.2 0.2 {}
C {devices/capa.sym} -1000 250 0 0 {name=CWVBIAS
m=1
value=10f
lvs_ignore=open}
C {lab_pin.sym} -1000 220 0 0 {name=l36 sig_type=std_logic lab=vbias}
C {lab_pin.sym} -1000 280 0 0 {name=l37 sig_type=std_logic lab=vss}
T {estimated vbias wire} -985 270 0 0 0.2 0.2 {}
C {devices/capa.sym} -800 250 0 0 {name=CWVCAS
m=1
value=20f
lvs_ignore=open}
C {lab_pin.sym} -800 220 0 0 {name=l38 sig_type=std_logic lab=vcas}
C {lab_pin.sym} -800 280 0 0 {name=l39 sig_type=std_logic lab=vss}
T {estimated vcas wire} -785 270 0 0 0.2 0.2 {}
C {devices/capa.sym} -1200 480 0 0 {name=CWVCANCEL
m=1
value=10f
lvs_ignore=open}
C {lab_pin.sym} -1200 450 0 0 {name=l40 sig_type=std_logic lab=vcancel}
T {estimated vcancel wire} -1185 500 0 0 0.2 0.2 {}
C {devices/capa.sym} -1000 480 0 0 {name=CWVCASP
m=1
value=10f
lvs_ignore=open}
C {lab_pin.sym} -1000 450 0 0 {name=l41 sig_type=std_logic lab=vcasp}
T {estimated vcasp wire} -985 500 0 0 0.2 0.2 {}
C {devices/capa.sym} -800 480 0 0 {name=CWVLEAD
m=1
value=10f
lvs_ignore=open}
C {lab_pin.sym} -800 450 0 0 {name=l42 sig_type=std_logic lab=vlead}
T {estimated vlead wire} -785 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 760 0 0 {name=MREPLICA1B
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -720 760 0 0 {name=l_MREPLICA1B_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} -680 730 2 0 {name=l_MREPLICA1B_d sig_type=std_logic lab=rs1a}
C {lab_pin.sym} -680 760 2 0 {name=l_MREPLICA1B_b sig_type=std_logic lab=vss}
C {lab_pin.sym} -680 790 2 0 {name=l_MREPLICA1B_s sig_type=std_logic lab=rs1b}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 880 0 0 {name=MREPLICA1C
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -720 880 0 0 {name=l_MREPLICA1C_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} -680 850 2 0 {name=l_MREPLICA1C_d sig_type=std_logic lab=rs1b}
C {lab_pin.sym} -680 880 2 0 {name=l_MREPLICA1C_b sig_type=std_logic lab=vss}
C {lab_pin.sym} -680 910 2 0 {name=l_MREPLICA1C_s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -550 760 0 0 {name=MREPLICA2A
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -570 760 0 0 {name=l_MREPLICA2A_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} -530 730 2 0 {name=l_MREPLICA2A_d sig_type=std_logic lab=ibias}
C {lab_pin.sym} -530 760 2 0 {name=l_MREPLICA2A_b sig_type=std_logic lab=vss}
C {lab_pin.sym} -530 790 2 0 {name=l_MREPLICA2A_s sig_type=std_logic lab=rs2a}
C {sg13g2_pr/sg13_lv_nmos.sym} -550 880 0 0 {name=MREPLICA2B
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -570 880 0 0 {name=l_MREPLICA2B_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} -530 850 2 0 {name=l_MREPLICA2B_d sig_type=std_logic lab=rs2a}
C {lab_pin.sym} -530 880 2 0 {name=l_MREPLICA2B_b sig_type=std_logic lab=vss}
C {lab_pin.sym} -530 910 2 0 {name=l_MREPLICA2B_s sig_type=std_logic lab=rs2b}
C {sg13g2_pr/sg13_lv_nmos.sym} -550 1000 0 0 {name=MREPLICA2C
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -570 1000 0 0 {name=l_MREPLICA2C_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} -530 970 2 0 {name=l_MREPLICA2C_d sig_type=std_logic lab=rs2b}
C {lab_pin.sym} -530 1000 2 0 {name=l_MREPLICA2C_b sig_type=std_logic lab=vss}
C {lab_pin.sym} -530 1030 2 0 {name=l_MREPLICA2C_s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 760 0 0 {name=MREPLICA3A
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -420 760 0 0 {name=l_MREPLICA3A_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} -380 730 2 0 {name=l_MREPLICA3A_d sig_type=std_logic lab=ibias}
C {lab_pin.sym} -380 760 2 0 {name=l_MREPLICA3A_b sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 790 2 0 {name=l_MREPLICA3A_s sig_type=std_logic lab=rs3a}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 880 0 0 {name=MREPLICA3B
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -420 880 0 0 {name=l_MREPLICA3B_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} -380 850 2 0 {name=l_MREPLICA3B_d sig_type=std_logic lab=rs3a}
C {lab_pin.sym} -380 880 2 0 {name=l_MREPLICA3B_b sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 910 2 0 {name=l_MREPLICA3B_s sig_type=std_logic lab=rs3b}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1000 0 0 {name=MREPLICA3C
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -420 1000 0 0 {name=l_MREPLICA3C_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} -380 970 2 0 {name=l_MREPLICA3C_d sig_type=std_logic lab=rs3b}
C {lab_pin.sym} -380 1000 2 0 {name=l_MREPLICA3C_b sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 1030 2 0 {name=l_MREPLICA3C_s sig_type=std_logic lab=vss}
T {replica: three strings of three 8/0.13 um devices, 9.4 um2 against 0.52 for vbias sigma 1.5 mv;} -760 1080 0 0 0.2 0.2 {}
T {short devices keep the cells' corner behaviour, at m1's density per string with 219 ua} -760 1100 0 0 0.2 0.2 {}
