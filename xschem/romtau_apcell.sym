v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -160 100 -160 {}
L 4 100 -160 100 200 {}
L 4 100 200 -100 200 {}
L 4 -100 200 -100 -160 {}
L 4 -120 -140 -100 -140 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=in dir=in}
L 4 100 -140 120 -140 {}
B 5 117.5 -142.5 122.5 -137.5 {name=out dir=out}
L 4 -120 -120 -100 -120 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=dn0 dir=in}
L 4 -120 -100 -100 -100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=dn1 dir=in}
L 4 -120 -80 -100 -80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=dn2 dir=in}
L 4 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=g0 dir=in}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=g1 dir=in}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=g2 dir=in}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=gn0 dir=in}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=gn1 dir=in}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=gn2 dir=in}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vbias dir=in}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=vcas dir=in}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=vcancel dir=in}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=vcasp dir=in}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=vlead dir=in}
L 4 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=vtrim dir=in}
L 4 0 -180 0 -160 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
L 4 0 200 0 220 {}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout}
T {in} -95 -146 0 0 0.2 0.2 {}
T {out} 95 -146 0 1 0.2 0.2 {}
T {dn0} -95 -126 0 0 0.2 0.2 {}
T {dn1} -95 -106 0 0 0.2 0.2 {}
T {dn2} -95 -86 0 0 0.2 0.2 {}
T {g0} -95 -66 0 0 0.2 0.2 {}
T {g1} -95 -46 0 0 0.2 0.2 {}
T {g2} -95 -26 0 0 0.2 0.2 {}
T {gn0} -95 -6 0 0 0.2 0.2 {}
T {gn1} -95 14 0 0 0.2 0.2 {}
T {gn2} -95 34 0 0 0.2 0.2 {}
T {vbias} -95 54 0 0 0.2 0.2 {}
T {vcas} -95 74 0 0 0.2 0.2 {}
T {vcancel} -95 94 0 0 0.2 0.2 {}
T {vcasp} -95 114 0 0 0.2 0.2 {}
T {vlead} -95 134 0 0 0.2 0.2 {}
T {vtrim} -95 154 0 0 0.2 0.2 {}
T {vdd} 5 -156 0 0 0.2 0.2 {}
T {vss} 5 180 0 0 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -180 0 0 0.2 0.2 {}
