* schematic of reduce_extracted.spice, with its devices in another order
.subckt cell vdd vss a b y
XRa b s vss sky130_fd_pr__res_high_po W=1.41 L=60 mult=1 m=1
XMlong y a s vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XMa s a y vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 mult=1 m=1
XCa y vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
.ends
