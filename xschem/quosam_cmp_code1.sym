v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -140 80 100 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=vdd dir=inout}
L 4 -120 -120 -80 -120 {}
T {vdd} -75 -124 0 0 0.2 0.2 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=vss dir=inout}
L 4 -120 -90 -80 -90 {}
T {vss} -75 -94 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=clk dir=in}
L 4 -120 -60 -80 -60 {}
T {clk} -75 -64 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=inp dir=in}
L 4 -120 -30 -80 -30 {}
T {inp} -75 -34 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=inn dir=in}
L 4 -120 0 -80 0 {}
T {inn} -75 -4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=refp dir=in}
L 4 -120 30 -80 30 {}
T {refp} -75 26 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=refn dir=in}
L 4 -120 60 -80 60 {}
T {refn} -75 56 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=q dir=out}
L 4 80 0 120 0 {}
T {q} 75 -4 0 1 0.2 0.2 {}
T {@symname} -60 -160 0 0 0.2 0.2 {}
T {@name} -60 105 0 0 0.2 0.2 {}
