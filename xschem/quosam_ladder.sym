v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 380 {}
L 4 80 380 -80 380 {}
L 4 -80 380 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
T {vdd} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
T {vss} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=range_l dir=in}
T {range_l} -75 34 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=ntail dir=in}
T {ntail} -75 54 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vcm dir=in}
T {vcm} -75 74 0 0 0.15 0.15 {}
L 4 100 80 80 80 {}
B 5 97.5 77.5 102.5 82.5 {name=refp0 dir=out}
T {refp0} 75 74 0 1 0.15 0.15 {}
L 4 100 100 80 100 {}
B 5 97.5 97.5 102.5 102.5 {name=refp1 dir=out}
T {refp1} 75 94 0 1 0.15 0.15 {}
L 4 100 120 80 120 {}
B 5 97.5 117.5 102.5 122.5 {name=refp2 dir=out}
T {refp2} 75 114 0 1 0.15 0.15 {}
L 4 100 140 80 140 {}
B 5 97.5 137.5 102.5 142.5 {name=refp3 dir=out}
T {refp3} 75 134 0 1 0.15 0.15 {}
L 4 100 160 80 160 {}
B 5 97.5 157.5 102.5 162.5 {name=refp4 dir=out}
T {refp4} 75 154 0 1 0.15 0.15 {}
L 4 100 180 80 180 {}
B 5 97.5 177.5 102.5 182.5 {name=refp5 dir=out}
T {refp5} 75 174 0 1 0.15 0.15 {}
L 4 100 200 80 200 {}
B 5 97.5 197.5 102.5 202.5 {name=refp6 dir=out}
T {refp6} 75 194 0 1 0.15 0.15 {}
L 4 100 220 80 220 {}
B 5 97.5 217.5 102.5 222.5 {name=refn0 dir=out}
T {refn0} 75 214 0 1 0.15 0.15 {}
L 4 100 240 80 240 {}
B 5 97.5 237.5 102.5 242.5 {name=refn1 dir=out}
T {refn1} 75 234 0 1 0.15 0.15 {}
L 4 100 260 80 260 {}
B 5 97.5 257.5 102.5 262.5 {name=refn2 dir=out}
T {refn2} 75 254 0 1 0.15 0.15 {}
L 4 100 280 80 280 {}
B 5 97.5 277.5 102.5 282.5 {name=refn3 dir=out}
T {refn3} 75 274 0 1 0.15 0.15 {}
L 4 100 300 80 300 {}
B 5 97.5 297.5 102.5 302.5 {name=refn4 dir=out}
T {refn4} 75 294 0 1 0.15 0.15 {}
L 4 100 320 80 320 {}
B 5 97.5 317.5 102.5 322.5 {name=refn5 dir=out}
T {refn5} 75 314 0 1 0.15 0.15 {}
L 4 100 340 80 340 {}
B 5 97.5 337.5 102.5 342.5 {name=refn6 dir=out}
T {refn6} 75 334 0 1 0.15 0.15 {}
T {@symname} -40 -50 0 0 0.2 0.2 {}
T {@name} -40 -36 0 0 0.2 0.2 {}
