v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -600 -560 0 0 0.4 0.4 {}
C {iopin.sym} -560 -480 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 -440 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 -400 0 0 {name=p3 lab=inp}
C {ipin.sym} -560 -360 0 0 {name=p4 lab=inn}
C {ipin.sym} -560 -320 0 0 {name=p5 lab=ntail}
C {opin.sym} -460 -280 0 0 {name=p6 lab=pre_p}
C {opin.sym} -460 -240 0 0 {name=p7 lab=pre_n}
T {DEGENERATED PAIR, pre_p rises with inp} 0 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 -440 0 0 {name=R1 W=1.41 L=324.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -470 0 1 {name=l_R1_P lab=vdd}
C {lab_pin.sym} 0 -410 0 1 {name=l_R1_M lab=on}
C {lab_pin.sym} -20 -440 0 0 {name=l_R1_B lab=vss}
T {RL 75k, limit 2 It RL near 1.4 V, common mode vdd - It RL} 60 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R2 W=1.41 L=324.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 1 {name=l_R2_P lab=vdd}
C {lab_pin.sym} 0 -270 0 1 {name=l_R2_M lab=op}
C {lab_pin.sym} -20 -300 0 0 {name=l_R2_B lab=vss}
T {RL} 60 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -160 0 0 {name=M1 L=2 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l_M1_D lab=on}
C {lab_pin.sym} -20 -160 0 0 {name=l_M1_G lab=inp}
C {lab_pin.sym} 20 -130 0 1 {name=l_M1_S lab=sp}
C {lab_pin.sym} 20 -160 0 1 {name=l_M1_B lab=sp}
T {input, W/L 100 for a low Vgs, 400 um2 for 0.4 mV pair sigma, body on source in deep n-well so Rdeg is not scaled by n} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -20 0 0 {name=M2 L=2 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l_M2_D lab=op}
C {lab_pin.sym} -20 -20 0 0 {name=l_M2_G lab=inn}
C {lab_pin.sym} 20 10 0 1 {name=l_M2_S lab=sn}
C {lab_pin.sym} 20 -20 0 1 {name=l_M2_B lab=sn}
T {input} 60 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 120 0 0 {name=R3 W=1.41 L=250.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 90 0 1 {name=l_R3_P lab=sp}
C {lab_pin.sym} 0 150 0 1 {name=l_R3_M lab=sn}
C {lab_pin.sym} -20 120 0 0 {name=l_R3_B lab=vss}
T {Rdeg 58k, gain 2 RL over (Rdeg + 2/gm) near 2.3, the most the input window allows at slow_cold} 60 110 0 0 0.2 0.2 {}
T {TAILS} 700 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -440 0 0 {name=M3 L=12 W=96 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -470 0 1 {name=l_M3_D lab=sp}
C {lab_pin.sym} 680 -440 0 0 {name=l_M3_G lab=ntail}
C {lab_pin.sym} 720 -410 0 1 {name=l_M3_S lab=tp}
C {lab_pin.sym} 720 -440 0 1 {name=l_M3_B lab=vss}
T {tail 8 units, a mismatch between the tails is an input offset of dI Rdeg/2} 760 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -300 0 0 {name=R4 W=5 L=152.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -330 0 1 {name=l_R4_P lab=tp}
C {lab_pin.sym} 700 -270 0 1 {name=l_R4_M lab=vss}
C {lab_pin.sym} 680 -300 0 0 {name=l_R4_B lab=vss}
T {10k, unit degeneration over 8, 760 um2 so the tails match to 0.1 percent} 760 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -160 0 0 {name=M4 L=12 W=96 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -190 0 1 {name=l_M4_D lab=sn}
C {lab_pin.sym} 680 -160 0 0 {name=l_M4_G lab=ntail}
C {lab_pin.sym} 720 -130 0 1 {name=l_M4_S lab=tn}
C {lab_pin.sym} 720 -160 0 1 {name=l_M4_B lab=vss}
T {tail} 760 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -20 0 0 {name=R5 W=5 L=152.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -50 0 1 {name=l_R5_P lab=tn}
C {lab_pin.sym} 700 10 0 1 {name=l_R5_M lab=vss}
C {lab_pin.sym} 680 -20 0 0 {name=l_R5_B lab=vss}
T {10k} 760 -30 0 0 0.2 0.2 {}
T {OUTPUT LOW-PASS} 1400 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -440 0 0 {name=R6 W=0.35 L=9.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -470 0 1 {name=l_R6_P lab=op}
C {lab_pin.sym} 1400 -410 0 1 {name=l_R6_M lab=pre_p}
C {lab_pin.sym} 1380 -440 0 0 {name=l_R6_B lab=vss}
T {10k, keeps comparator input charge off the load} 1460 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -300 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -330 0 1 {name=l_C1_P lab=pre_p}
C {lab_pin.sym} 1400 -270 0 1 {name=l_C1_M lab=vss}
T {1.8 pF, the chain's noise bandwidth, sized to the settle row at slow_cold} 1460 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -160 0 0 {name=R7 W=0.35 L=9.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -190 0 1 {name=l_R7_P lab=on}
C {lab_pin.sym} 1400 -130 0 1 {name=l_R7_M lab=pre_n}
C {lab_pin.sym} 1380 -160 0 0 {name=l_R7_B lab=vss}
T {10k} 1460 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -20 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -50 0 1 {name=l_C2_P lab=pre_n}
C {lab_pin.sym} 1400 10 0 1 {name=l_C2_M lab=vss}
T {1.8 pF} 1460 -30 0 0 0.2 0.2 {}
