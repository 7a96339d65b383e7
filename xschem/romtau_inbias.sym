v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 240 80 240 {}
L 4 -80 -20 -80 240 {}
L 4 80 -20 80 240 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=rfin dir=in}
L 4 -100 0 -80 0 {}
T {rfin} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=x0 dir=out}
L 4 -100 20 -80 20 {}
T {x0} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vbias dir=out}
L 4 -100 40 -80 40 {}
T {vbias} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vcancel dir=out}
L 4 -100 60 -80 60 {}
T {vcancel} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vcas dir=out}
L 4 -100 80 -80 80 {}
T {vcas} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vcasp dir=out}
L 4 -100 100 -80 100 {}
T {vcasp} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vlead dir=out}
L 4 -100 120 -80 120 {}
T {vlead} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=ibias dir=in}
L 4 -100 140 -80 140 {}
T {ibias} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=icas dir=in}
L 4 -100 160 -80 160 {}
T {icas} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=ipull dir=in}
L 4 -100 180 -80 180 {}
T {ipull} -75 174 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=icopy dir=in}
L 4 -100 200 -80 200 {}
T {icopy} -75 194 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=isink dir=in}
L 4 -100 220 -80 220 {}
T {isink} -75 214 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout}
L 4 80 0 100 0 {}
T {vdd} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
L 4 80 20 100 20 {}
T {vss} 75 14 0 1 0.2 0.2 {}
T {@symname} -80 -45 0 0 0.25 0.25 {}
T {@name} -80 245 0 0 0.2 0.2 {}
