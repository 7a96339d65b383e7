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
L 4 -80 80 80 80 {}
L 4 -80 -20 -80 80 {}
L 4 80 -20 80 80 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout}
L 4 80 0 100 0 {}
T {vdd} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
L 4 80 60 100 60 {}
T {vss} 75 54 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=vreg dir=out}
L 4 80 30 100 30 {}
T {vreg} 75 24 0 1 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=nref dir=in}
L 4 -100 30 -80 30 {}
T {nref} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vsense dir=in}
L 4 -100 60 -80 60 {}
T {vsense} -75 54 0 0 0.2 0.2 {}
T {@symname} -80 -45 0 0 0.25 0.25 {}
T {@name} -80 85 0 0 0.2 0.2 {}
