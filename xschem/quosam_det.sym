v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=tap dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=vb dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=ntail dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=start dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=det_out dir=out}
B 5 97.5 17.5 102.5 22.5 {name=rep_out dir=out}
T {vdd} 5 -78 0 0 0.15 0.15 {}
T {vss} 5 64 0 0 0.15 0.15 {}
T {tap} -76 -46 0 0 0.15 0.15 {}
T {vb} -76 -6 0 0 0.15 0.15 {}
T {ntail} -76 34 0 0 0.15 0.15 {}
T {start} -76 54 0 0 0.15 0.15 {}
T {det_out} 76 -26 0 1 0.15 0.15 {}
T {rep_out} 76 14 0 1 0.15 0.15 {}
T {@symname} -40 -20 0 0 0.2 0.2 {}
T {@name} -40 10 0 0 0.2 0.2 {}
