v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -600 -560 0 0 0.4 0.4 {}
C {iopin.sym} -560 -480 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 -440 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 -400 0 0 {name=p3 lab=tap}
C {ipin.sym} -560 -360 0 0 {name=p4 lab=vb}
C {ipin.sym} -560 -320 0 0 {name=p5 lab=ntail}
C {ipin.sym} -560 -200 0 0 {name=p8 lab=start}
C {opin.sym} -460 -280 0 0 {name=p6 lab=det_out}
C {opin.sym} -460 -240 0 0 {name=p7 lab=rep_out}
T {DETECTOR, FIRST INVERTER} 0 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -440 0 0 {name=C1 model=cap_mim_m3_1 W=27.4 L=27.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -470 0 1 {name=l_C1_P lab=tap}
C {lab_pin.sym} 0 -410 0 1 {name=l_C1_M lab=g}
T {Cc 1.5 pF, sized for cin with its plate parasitic} 60 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R1 W=0.35 L=69.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 1 {name=l_R1_P lab=vb}
C {lab_pin.sym} 0 -270 0 1 {name=l_R1_M lab=g}
C {lab_pin.sym} -20 -300 0 0 {name=l_R1_B lab=vss}
T {Rg 70k, high-pass at 1.1 MHz, under the 9.8 MHz PRBS7 line} 60 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=M1 L=0.5 W=112 nf=28 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l_M1_D lab=d1}
C {lab_pin.sym} -20 -160 0 0 {name=l_M1_G lab=g}
C {lab_pin.sym} 20 -130 0 1 {name=l_M1_S lab=s1}
C {lab_pin.sym} 20 -160 0 1 {name=l_M1_B lab=vss}
T {rectifier at the edge of turn-on, 56 um2 for matching within the input capacitance now that Cs grounds its source, L 0.5 keeps quasi-static rectification honest} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -20 0 0 {name=R2 W=1.41 L=433.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -50 0 1 {name=l_R2_P lab=s1}
C {lab_pin.sym} 0 10 0 1 {name=l_R2_M lab=vss}
C {lab_pin.sym} -20 -20 0 0 {name=l_R2_B lab=vss}
T {Rs 100k, gm Rs near 6 at 2 uA, so code 1 hardly depends on the idle current, 600 um2} 60 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 120 0 0 {name=C2 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 90 0 1 {name=l_C2_P lab=s1}
C {lab_pin.sym} 0 150 0 1 {name=l_C2_M lab=vss}
T {Cs 4 pF, keeps RF off s1 against Cgs of M1, so the conversion is not degenerated} 60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=M2 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l_M2_S lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l_M2_G lab=g}
C {lab_pin.sym} 20 290 0 1 {name=l_M2_D lab=p1}
C {lab_pin.sym} 20 260 0 1 {name=l_M2_B lab=vdd}
T {inverter PMOS, strongly on, 1 V of gate drive at slow_cold} 60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R3 W=1.41 L=867.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 1 {name=l_R3_P lab=p1}
C {lab_pin.sym} 0 430 0 1 {name=l_R3_M lab=p2}
C {lab_pin.sym} -20 400 0 0 {name=l_R3_B lab=vss}
T {RL1 200k, signal load at 2 uA, wide for 0.1 percent match} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 540 0 0 {name=M3 L=4 W=160 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l_M3_D lab=p2}
C {lab_pin.sym} -20 540 0 0 {name=l_M3_G lab=p2}
C {lab_pin.sym} 20 570 0 1 {name=l_M3_S lab=d1}
C {lab_pin.sym} 20 540 0 1 {name=l_M3_B lab=d1}
T {level shift, diode in the load, copied in the bias so d1 sits where M5 idles, 640 um2} 60 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 680 0 0 {name=C3 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 650 0 1 {name=l_C3_P lab=d1}
C {lab_pin.sym} 0 710 0 1 {name=l_C3_M lab=vdd}
T {C1 0.1 pF, with the p-well of M3 on d1 keeps RF out of the second inverter, returned to vdd because d1 follows vdd} 60 670 0 0 0.2 0.2 {}
T {DETECTOR, SECOND INVERTER AND FOLLOWER} 700 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -440 0 0 {name=M4 L=0.35 W=50 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -470 0 1 {name=l_M4_S lab=vdd}
C {lab_pin.sym} 680 -440 0 0 {name=l_M4_G lab=d1}
C {lab_pin.sym} 720 -410 0 1 {name=l_M4_D lab=p3}
C {lab_pin.sym} 720 -440 0 1 {name=l_M4_B lab=vdd}
T {inverter PMOS, W/L 143 so it stays a switch against RL2 at 0.65 V of gate drive at slow_cold} 760 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -300 0 0 {name=R4 W=3.525 L=704.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -330 0 1 {name=l_R4_P lab=p3}
C {lab_pin.sym} 700 -270 0 1 {name=l_R4_M lab=d2}
C {lab_pin.sym} 680 -300 0 0 {name=l_R4_B lab=vss}
T {RL2 65k, 2500 um2 because d2 idles I4 RL2 below vdd against a 10 mV signal, same drop at 2.5 times the current for noise} 760 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -160 0 0 {name=M5 L=4 W=400 nf=40 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -190 0 1 {name=l_M5_D lab=d2}
C {lab_pin.sym} 680 -160 0 0 {name=l_M5_G lab=d1}
C {lab_pin.sym} 720 -130 0 1 {name=l_M5_S lab=s4}
C {lab_pin.sym} 720 -160 0 1 {name=l_M5_B lab=s4}
T {edge device, five level-branch copies, starved by the signal, body on source in deep n-well} 760 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -20 0 0 {name=R5 W=3.525 L=671.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -50 0 1 {name=l_R5_P lab=s4}
C {lab_pin.sym} 700 10 0 1 {name=l_R5_M lab=vss}
C {lab_pin.sym} 680 -20 0 0 {name=l_R5_B lab=vss}
T {Rs2 62k, 2400 um2, a fifth of the copy in the bias, gain RL2 over Rs2, 10 uA set by resistors} 760 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 120 0 0 {name=M6 L=6 W=100 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 90 0 1 {name=l_M6_D lab=vdd}
C {lab_pin.sym} 680 120 0 0 {name=l_M6_G lab=d2}
C {lab_pin.sym} 720 150 0 1 {name=l_M6_S lab=fs}
C {lab_pin.sym} 720 120 0 1 {name=l_M6_B lab=fs}
T {follower, 600 um2 for matching, W/L 17 keeps det_out at 0.66 V at slow_cold for the preamplifier window, gate capacitance bootstrapped, body on source} 760 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 260 0 0 {name=M7 L=12 W=36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 230 0 1 {name=l_M7_D lab=fs}
C {lab_pin.sym} 680 260 0 0 {name=l_M7_G lab=ntail}
C {lab_pin.sym} 720 290 0 1 {name=l_M7_S lab=sk}
C {lab_pin.sym} 720 260 0 1 {name=l_M7_B lab=vss}
T {follower sink, 3 ntail units, current for the follower noise} 760 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 400 0 0 {name=R6 W=1.41 L=115.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 370 0 1 {name=l_R6_P lab=sk}
C {lab_pin.sym} 700 430 0 1 {name=l_R6_M lab=vss}
C {lab_pin.sym} 680 400 0 0 {name=l_R6_B lab=vss}
T {27k, wide so the two sinks match, degeneration as in the ntail unit} 760 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 540 0 0 {name=R7 W=0.35 L=59.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 510 0 1 {name=l_R7_P lab=fs}
C {lab_pin.sym} 700 570 0 1 {name=l_R7_M lab=det_out}
C {lab_pin.sym} 680 540 0 0 {name=l_R7_B lab=vss}
T {R of R-Cd 60k, after the follower so the pole holds} 760 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 680 0 0 {name=C4 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 650 0 1 {name=l_C4_P lab=det_out}
C {lab_pin.sym} 700 710 0 1 {name=l_C4_M lab=vss}
T {Cd 0.29 pF} 760 670 0 0 0.2 0.2 {}
T {REPLICA, FIRST INVERTER} 1400 -560 0 0 0.4 0.4 {}
T {scaled copy, twice the width and current, half the resistors, so the pair mismatch is that of 1.5 devices} 1400 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -440 0 0 {name=C1r model=cap_mim_m3_1 W=27.4 L=27.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -470 0 1 {name=l_C1r_P lab=vss}
C {lab_pin.sym} 1400 -410 0 1 {name=l_C1r_M lab=gr}
C {sky130_fd_pr/res_high_po.sym} 1400 -300 0 0 {name=R1r W=0.35 L=69.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -330 0 1 {name=l_R1r_P lab=vb}
C {lab_pin.sym} 1400 -270 0 1 {name=l_R1r_M lab=gr}
C {lab_pin.sym} 1380 -300 0 0 {name=l_R1r_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -160 0 0 {name=M1r L=0.5 W=224 nf=56 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -190 0 1 {name=l_M1r_D lab=d1r}
C {lab_pin.sym} 1380 -160 0 0 {name=l_M1r_G lab=gr}
C {lab_pin.sym} 1420 -130 0 1 {name=l_M1r_S lab=s1r}
C {lab_pin.sym} 1420 -160 0 1 {name=l_M1r_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 -20 0 0 {name=R2r W=1.41 L=433.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -50 0 1 {name=l_R2r_P lab=s1r}
C {lab_pin.sym} 1400 10 0 1 {name=l_R2r_M lab=vss}
C {lab_pin.sym} 1380 -20 0 0 {name=l_R2r_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 -20 0 0 {name=R2r2 W=1.41 L=433.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 -50 0 1 {name=l_R2r2_P lab=s1r}
C {lab_pin.sym} 1560 10 0 1 {name=l_R2r2_M lab=vss}
C {lab_pin.sym} 1540 -20 0 0 {name=l_R2r2_B lab=vss}
T {two Rs units in parallel, exactly half} 1600 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 120 0 0 {name=C2r model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 90 0 1 {name=l_C2r_P lab=s1r}
C {lab_pin.sym} 1400 150 0 1 {name=l_C2r_M lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 260 0 0 {name=M2r L=0.35 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 230 0 1 {name=l_M2r_S lab=vdd}
C {lab_pin.sym} 1380 260 0 0 {name=l_M2r_G lab=gr}
C {lab_pin.sym} 1420 290 0 1 {name=l_M2r_D lab=p1r}
C {lab_pin.sym} 1420 260 0 1 {name=l_M2r_B lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1400 400 0 0 {name=R3r W=1.41 L=867.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 370 0 1 {name=l_R3r_P lab=p1r}
C {lab_pin.sym} 1400 430 0 1 {name=l_R3r_M lab=p2r}
C {lab_pin.sym} 1380 400 0 0 {name=l_R3r_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 400 0 0 {name=R3r2 W=1.41 L=867.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 370 0 1 {name=l_R3r2_P lab=p1r}
C {lab_pin.sym} 1560 430 0 1 {name=l_R3r2_M lab=p2r}
C {lab_pin.sym} 1540 400 0 0 {name=l_R3r2_B lab=vss}
T {two RL1 units in parallel} 1600 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 540 0 0 {name=M3r L=4 W=320 nf=32 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 510 0 1 {name=l_M3r_D lab=p2r}
C {lab_pin.sym} 1380 540 0 0 {name=l_M3r_G lab=p2r}
C {lab_pin.sym} 1420 570 0 1 {name=l_M3r_S lab=d1r}
C {lab_pin.sym} 1420 540 0 1 {name=l_M3r_B lab=d1r}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 680 0 0 {name=C3r model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 650 0 1 {name=l_C3r_P lab=d1r}
C {lab_pin.sym} 1400 710 0 1 {name=l_C3r_M lab=vdd}
T {REPLICA, SECOND INVERTER AND FOLLOWER} 2100 -560 0 0 0.4 0.4 {}
T {second inverter at 0.4 of the detector's, whose noise the filter removes} 2100 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -440 0 0 {name=M4r L=0.35 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -470 0 1 {name=l_M4r_S lab=vdd}
C {lab_pin.sym} 2080 -440 0 0 {name=l_M4r_G lab=d1r}
C {lab_pin.sym} 2120 -410 0 1 {name=l_M4r_D lab=p3r}
C {lab_pin.sym} 2120 -440 0 1 {name=l_M4r_B lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2100 -300 0 0 {name=R4r W=1.41 L=704.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -330 0 1 {name=l_R4r_P lab=p3r}
C {lab_pin.sym} 2100 -270 0 1 {name=l_R4r_M lab=d2r}
C {lab_pin.sym} 2080 -300 0 0 {name=l_R4r_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -160 0 0 {name=M5r L=4 W=160 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -190 0 1 {name=l_M5r_D lab=d2r}
C {lab_pin.sym} 2080 -160 0 0 {name=l_M5r_G lab=d1r}
C {lab_pin.sym} 2120 -130 0 1 {name=l_M5r_S lab=s4r}
C {lab_pin.sym} 2120 -160 0 1 {name=l_M5r_B lab=s4r}
C {sky130_fd_pr/res_high_po.sym} 2100 -20 0 0 {name=R5r W=1.41 L=671.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -50 0 1 {name=l_R5r_P lab=s4r}
C {lab_pin.sym} 2100 10 0 1 {name=l_R5r_M lab=vss}
C {lab_pin.sym} 2080 -20 0 0 {name=l_R5r_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 120 0 0 {name=M6r L=6 W=100 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 90 0 1 {name=l_M6r_D lab=vdd}
C {lab_pin.sym} 2080 120 0 0 {name=l_M6r_G lab=d2r}
C {lab_pin.sym} 2120 150 0 1 {name=l_M6r_S lab=fsr}
C {lab_pin.sym} 2120 120 0 1 {name=l_M6r_B lab=fsr}
C {sky130_fd_pr/nfet_01v8.sym} 2100 260 0 0 {name=M7r L=12 W=36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l_M7r_D lab=fsr}
C {lab_pin.sym} 2080 260 0 0 {name=l_M7r_G lab=ntail}
C {lab_pin.sym} 2120 290 0 1 {name=l_M7r_S lab=skr}
C {lab_pin.sym} 2120 260 0 1 {name=l_M7r_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 400 0 0 {name=R6r W=1.41 L=115.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 370 0 1 {name=l_R6r_P lab=skr}
C {lab_pin.sym} 2100 430 0 1 {name=l_R6r_M lab=vss}
C {lab_pin.sym} 2080 400 0 0 {name=l_R6r_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 540 0 0 {name=R7r W=0.35 L=993 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 510 0 1 {name=l_R7r_P lab=fsr}
C {lab_pin.sym} 2100 570 0 1 {name=l_R7r_M lab=rep_out}
C {lab_pin.sym} 2080 540 0 0 {name=l_R7r_B lab=vss}
T {replica R 1M, pole near 27 kHz, the replica carries no signal} 2160 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 680 0 0 {name=C4r model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 650 0 1 {name=l_C4r_P lab=rep_out}
C {lab_pin.sym} 2100 710 0 1 {name=l_C4r_M lab=vss}
T {3.5 pF to vss} 2160 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 820 0 0 {name=C5r model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 790 0 1 {name=l_C5r_P lab=vdd}
C {lab_pin.sym} 2100 850 0 1 {name=l_C5r_M lab=rep_out}
T {2.9 pF to vdd, 0.41 of rep_out's capacitance with its loads, because det_out follows vdd by 0.41} 2160 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 960 0 0 {name=M8r L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 930 0 1 {name=l_M8r_D lab=fsr}
C {lab_pin.sym} 2080 960 0 0 {name=l_M8r_G lab=start}
C {lab_pin.sym} 2120 990 0 1 {name=l_M8r_S lab=rep_out}
C {lab_pin.sym} 2120 960 0 1 {name=l_M8r_B lab=vss}
T {bypass of R7r while the bias starts, otherwise rep_out would lag det_out by 6 us at power-up} 2160 950 0 0 0.2 0.2 {}
