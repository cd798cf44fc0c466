* three fingers, one flipped, a shorted dummy, a three-segment resistor and its couplings
.subckt cell vdd vss a b y
X0 y a s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.5
X1 s a y vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=4 ps=10 w=5 l=0.5
X2 y a s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=4 l=1
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.5
X4 b n1 vss sky130_fd_pr__res_high_po_1p41 l=10
X5 n1 n2 vss sky130_fd_pr__res_high_po_1p41 l=20
X6 n2 s vss sky130_fd_pr__res_high_po_1p41 l=30
X7 y vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 n1 y 2e-15
C1 a y 4e-16
C2 a y 5e-15
C3 a y 1e-15
.ends cell
