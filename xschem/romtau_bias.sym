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
L 4 -80 160 80 160 {}
L 4 -80 -20 -80 160 {}
L 4 80 -20 80 160 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=iref dir=in}
L 4 -100 0 -80 0 {}
T {iref} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ibias dir=out}
L 4 -100 20 -80 20 {}
T {ibias} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=icas dir=out}
L 4 -100 40 -80 40 {}
T {icas} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=ipull dir=out}
L 4 -100 60 -80 60 {}
T {ipull} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=itail dir=out}
L 4 -100 80 -80 80 {}
T {itail} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=icopy dir=out}
L 4 -100 100 -80 100 {}
T {icopy} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=isink dir=out}
L 4 -100 120 -80 120 {}
T {isink} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=nref dir=out}
L 4 -100 140 -80 140 {}
T {nref} -75 134 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout}
L 4 80 0 100 0 {}
T {vdd} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
L 4 80 20 100 20 {}
T {vss} 75 14 0 1 0.2 0.2 {}
T {@symname} -80 -45 0 0 0.25 0.25 {}
T {@name} -80 165 0 0 0.2 0.2 {}
