v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -600 -560 0 0 0.4 0.4 {}
C {iopin.sym} -560 -480 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 -440 0 0 {name=p2 lab=vss}
C {opin.sym} -460 -400 0 0 {name=p3 lab=vb}
C {opin.sym} -460 -360 0 0 {name=p4 lab=ntail}
C {opin.sym} -460 -320 0 0 {name=p5 lab=start}
T {LEVEL BRANCH, DIODE STACK FED THROUGH RL1} 0 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -440 0 0 {name=M1 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l_M1_S lab=vdd}
C {lab_pin.sym} -20 -440 0 0 {name=l_M1_G lab=vbd}
C {lab_pin.sym} 20 -410 0 1 {name=l_M1_D lab=p1}
C {lab_pin.sym} 20 -440 0 1 {name=l_M1_B lab=vdd}
T {copy of the first inverter PMOS} 60 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R1 W=1.41 L=867.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 1 {name=l_R1_P lab=p1}
C {lab_pin.sym} 0 -270 0 1 {name=l_R1_M lab=p2}
C {lab_pin.sym} -20 -300 0 0 {name=l_R1_B lab=vss}
T {RL1 copy 200k, level current (vdd - 2 Vgs) over RL1 + Rs2, 2 uA at typical} 60 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -160 0 0 {name=M2 L=4 W=160 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l_M2_D lab=p2}
C {lab_pin.sym} -20 -160 0 0 {name=l_M2_G lab=p2}
C {lab_pin.sym} 20 -130 0 1 {name=l_M2_S lab=y}
C {lab_pin.sym} 20 -160 0 1 {name=l_M2_B lab=y}
T {level-shift diode copy} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -20 0 0 {name=M3 L=4 W=80 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l_M3_D lab=y}
C {lab_pin.sym} -20 -20 0 0 {name=l_M3_G lab=y}
C {lab_pin.sym} 20 10 0 1 {name=l_M3_S lab=s4}
C {lab_pin.sym} 20 -20 0 1 {name=l_M3_B lab=s4}
T {second-inverter NMOS copy, y is where d1 idles} 60 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 120 0 0 {name=R2 W=1.41 L=1344.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 90 0 1 {name=l_R2_P lab=s4}
C {lab_pin.sym} 0 150 0 1 {name=l_R2_M lab=vss}
C {lab_pin.sym} -20 120 0 0 {name=l_R2_B lab=vss}
T {Rs2 copy 310k} 60 110 0 0 0.2 0.2 {}
T {RECTIFIER BIAS} 700 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -440 0 0 {name=M4 L=4 W=80 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -470 0 1 {name=l_M4_D lab=pd}
C {lab_pin.sym} 680 -440 0 0 {name=l_M4_G lab=y}
C {lab_pin.sym} 720 -410 0 1 {name=l_M4_S lab=s4m}
C {lab_pin.sym} 720 -440 0 1 {name=l_M4_B lab=s4m}
T {takes the level current} 760 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -300 0 0 {name=R3 W=1.41 L=1344.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -330 0 1 {name=l_R3_P lab=s4m}
C {lab_pin.sym} 700 -270 0 1 {name=l_R3_M lab=vss}
C {lab_pin.sym} 680 -300 0 0 {name=l_R3_B lab=vss}
T {Rs2 copy} 760 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -160 0 0 {name=M5 L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -190 0 1 {name=l_M5_S lab=vdd}
C {lab_pin.sym} 680 -160 0 0 {name=l_M5_G lab=pd}
C {lab_pin.sym} 720 -130 0 1 {name=l_M5_D lab=pd}
C {lab_pin.sym} 720 -160 0 1 {name=l_M5_B lab=vdd}
T {mirror 1:1, low Vt leaves M4 0.4 V at slow_cold} 760 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -20 0 0 {name=M6 L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -50 0 1 {name=l_M6_S lab=vdd}
C {lab_pin.sym} 680 -20 0 0 {name=l_M6_G lab=pd}
C {lab_pin.sym} 720 10 0 1 {name=l_M6_D lab=vbd}
C {lab_pin.sym} 720 -20 0 1 {name=l_M6_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 120 0 0 {name=M7 L=0.5 W=112 nf=28 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 90 0 1 {name=l_M7_D lab=vbd}
C {lab_pin.sym} 680 120 0 0 {name=l_M7_G lab=vbd}
C {lab_pin.sym} 720 150 0 1 {name=l_M7_S lab=s1}
C {lab_pin.sym} 720 120 0 1 {name=l_M7_B lab=vss}
T {rectifier copy, so the rectifiers idle at the level current} 760 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 260 0 0 {name=R4 W=1.41 L=433.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 230 0 1 {name=l_R4_P lab=s1}
C {lab_pin.sym} 700 290 0 1 {name=l_R4_M lab=vss}
C {lab_pin.sym} 680 260 0 0 {name=l_R4_B lab=vss}
T {Rs copy 100k} 760 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 400 0 0 {name=C1 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 370 0 1 {name=l_C1_P lab=vb}
C {lab_pin.sym} 700 430 0 1 {name=l_C1_M lab=vss}
T {vb filter 10 pF, with Rf below the replica filter's corner, so the replica cancels what is left of the noise of vb} 760 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 540 0 0 {name=M14 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 510 0 1 {name=l_M14_S lab=vdd}
C {lab_pin.sym} 680 540 0 0 {name=l_M14_G lab=vss}
C {lab_pin.sym} 720 570 0 1 {name=l_M14_D lab=nsb}
C {lab_pin.sym} 720 540 0 1 {name=l_M14_B lab=vdd}
T {START-UP OF vb, weak pull-up, 0.2 uA once vb is up} 760 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 680 0 0 {name=M15 L=1 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 650 0 1 {name=l_M15_D lab=nsb}
C {lab_pin.sym} 680 680 0 0 {name=l_M15_G lab=vb}
C {lab_pin.sym} 720 710 0 1 {name=l_M15_S lab=vss}
C {lab_pin.sym} 720 680 0 1 {name=l_M15_B lab=vss}
T {senses vb, low Vt so it wins against the pull-up at slow_cold} 760 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 820 0 0 {name=M16 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 790 0 1 {name=l_M16_D lab=vdd}
C {lab_pin.sym} 680 820 0 0 {name=l_M16_G lab=nsb}
C {lab_pin.sym} 720 850 0 1 {name=l_M16_S lab=vb}
C {lab_pin.sym} 720 820 0 1 {name=l_M16_B lab=vss}
T {charges vb and the Cc until vb passes a threshold, then off} 760 810 0 0 0.2 0.2 {}
T {TAIL AND LADDER BRANCH} 1400 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -440 0 0 {name=R5 W=0.35 L=498 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -470 0 1 {name=l_R5_P lab=vdd}
C {lab_pin.sym} 1400 -410 0 1 {name=l_R5_M lab=na}
C {lab_pin.sym} 1380 -440 0 0 {name=l_R5_B lab=vss}
T {feed 500k, 0.5 uA left at slow_cold} 1460 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=M8 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l_M8_D lab=na}
C {lab_pin.sym} 1380 -300 0 0 {name=l_M8_G lab=na}
C {lab_pin.sym} 1420 -270 0 1 {name=l_M8_S lab=nm}
C {lab_pin.sym} 1420 -300 0 1 {name=l_M8_B lab=vss}
T {upper diode} 1460 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -160 0 0 {name=M9 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -190 0 1 {name=l_M9_D lab=nm}
C {lab_pin.sym} 1380 -160 0 0 {name=l_M9_G lab=nm}
C {lab_pin.sym} 1420 -130 0 1 {name=l_M9_S lab=vss}
C {lab_pin.sym} 1420 -160 0 1 {name=l_M9_B lab=vss}
T {lower diode} 1460 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -20 0 0 {name=M10 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -50 0 1 {name=l_M10_D lab=pb}
C {lab_pin.sym} 1380 -20 0 0 {name=l_M10_G lab=na}
C {lab_pin.sym} 1420 10 0 1 {name=l_M10_S lab=nb}
C {lab_pin.sym} 1420 -20 0 1 {name=l_M10_B lab=vss}
T {follower, one Vgs across RB, current falls with temperature} 1460 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 120 0 0 {name=R6 W=0.35 L=518 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 90 0 1 {name=l_R6_P lab=nb}
C {lab_pin.sym} 1400 150 0 1 {name=l_R6_M lab=vss}
C {lab_pin.sym} 1380 120 0 0 {name=l_R6_B lab=vss}
T {RB 470k} 1460 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 260 0 0 {name=M11 L=2 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 230 0 1 {name=l_M11_S lab=vdd}
C {lab_pin.sym} 1380 260 0 0 {name=l_M11_G lab=pb}
C {lab_pin.sym} 1420 290 0 1 {name=l_M11_D lab=pb}
C {lab_pin.sym} 1420 260 0 1 {name=l_M11_B lab=vdd}
T {low Vt keeps the follower saturated at slow_cold} 1460 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 400 0 0 {name=M12 L=2 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l_M12_S lab=vdd}
C {lab_pin.sym} 1380 400 0 0 {name=l_M12_G lab=pb}
C {lab_pin.sym} 1420 430 0 1 {name=l_M12_D lab=ntail}
C {lab_pin.sym} 1420 400 0 1 {name=l_M12_B lab=vdd}
T {mirror 1:1} 1460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 540 0 0 {name=M13 L=12 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 510 0 1 {name=l_M13_D lab=ntail}
C {lab_pin.sym} 1380 540 0 0 {name=l_M13_G lab=ntail}
C {lab_pin.sym} 1420 570 0 1 {name=l_M13_S lab=nt}
C {lab_pin.sym} 1420 540 0 1 {name=l_M13_B lab=vss}
T {ntail unit, its copies sink the tails, ladder and followers} 1460 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 680 0 0 {name=R7 W=0.35 L=79.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 650 0 1 {name=l_R7_P lab=nt}
C {lab_pin.sym} 1400 710 0 1 {name=l_R7_M lab=vss}
C {lab_pin.sym} 1380 680 0 0 {name=l_R7_B lab=vss}
T {80k, 90 mV of degeneration so the copies match and the tails keep their headroom} 1460 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 820 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 790 0 1 {name=l_C2_P lab=ntail}
C {lab_pin.sym} 1400 850 0 1 {name=l_C2_M lab=vss}
T {ntail decoupling 0.5 pF} 1460 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 960 0 0 {name=M17 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 930 0 1 {name=l_M17_S lab=vdd}
C {lab_pin.sym} 1380 960 0 0 {name=l_M17_G lab=vss}
C {lab_pin.sym} 1420 990 0 1 {name=l_M17_D lab=nst}
C {lab_pin.sym} 1420 960 0 1 {name=l_M17_B lab=vdd}
T {START-UP OF ntail, weak pull-up} 1460 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1100 0 0 {name=M18 L=1 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 1 {name=l_M18_D lab=nst}
C {lab_pin.sym} 1380 1100 0 0 {name=l_M18_G lab=ntail}
C {lab_pin.sym} 1420 1130 0 1 {name=l_M18_S lab=vss}
C {lab_pin.sym} 1420 1100 0 1 {name=l_M18_B lab=vss}
T {senses ntail} 1460 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1240 0 0 {name=M19 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1210 0 1 {name=l_M19_D lab=vdd}
C {lab_pin.sym} 1380 1240 0 0 {name=l_M19_G lab=nst}
C {lab_pin.sym} 1420 1270 0 1 {name=l_M19_S lab=ntail}
C {lab_pin.sym} 1420 1240 0 1 {name=l_M19_B lab=vss}
T {charges the 20 pF of tail gates, then off} 1460 1230 0 0 0.2 0.2 {}
T {START SIGNAL} 2100 -560 0 0 0.4 0.4 {}
T {start stays high until both start-ups have released and then about 15 us more, while vb and ntail creep to their final values} 2100 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -440 0 0 {name=M20 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -470 0 1 {name=l_M20_S lab=nc}
C {lab_pin.sym} 2080 -440 0 0 {name=l_M20_G lab=nsb}
C {lab_pin.sym} 2120 -410 0 1 {name=l_M20_D lab=nr}
C {lab_pin.sym} 2120 -440 0 1 {name=l_M20_B lab=vdd}
T {vb start-up released} 2160 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=M21 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 1 {name=l_M21_S lab=nr}
C {lab_pin.sym} 2080 -300 0 0 {name=l_M21_G lab=nst}
C {lab_pin.sym} 2120 -270 0 1 {name=l_M21_D lab=run}
C {lab_pin.sym} 2120 -300 0 1 {name=l_M21_B lab=vdd}
T {ntail start-up released} 2160 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -440 0 0 {name=M26 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -470 0 1 {name=l_M26_S lab=vdd}
C {lab_pin.sym} 1780 -440 0 0 {name=l_M26_G lab=pb}
C {lab_pin.sym} 1820 -410 0 1 {name=l_M26_D lab=nc}
C {lab_pin.sym} 1820 -440 0 1 {name=l_M26_B lab=vdd}
T {30 nA from the tail branch charges run, the delay} 1620 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -160 0 0 {name=M22 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -190 0 1 {name=l_M22_D lab=run}
C {lab_pin.sym} 2080 -160 0 0 {name=l_M22_G lab=nsb}
C {lab_pin.sym} 2120 -130 0 1 {name=l_M22_S lab=vss}
C {lab_pin.sym} 2120 -160 0 1 {name=l_M22_B lab=vss}
T {vb start-up active} 2160 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -20 0 0 {name=M23 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -50 0 1 {name=l_M23_D lab=run}
C {lab_pin.sym} 2080 -20 0 0 {name=l_M23_G lab=nst}
C {lab_pin.sym} 2120 10 0 1 {name=l_M23_S lab=vss}
C {lab_pin.sym} 2120 -20 0 1 {name=l_M23_B lab=vss}
T {ntail start-up active} 2160 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 120 0 0 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 90 0 1 {name=l_C3_P lab=run}
C {lab_pin.sym} 2100 150 0 1 {name=l_C3_M lab=vss}
T {0.5 pF} 2160 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 260 0 0 {name=M24 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l_M24_S lab=vdd}
C {lab_pin.sym} 2080 260 0 0 {name=l_M24_G lab=run}
C {lab_pin.sym} 2120 290 0 1 {name=l_M24_D lab=start}
C {lab_pin.sym} 2120 260 0 1 {name=l_M24_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=M25 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l_M25_D lab=start}
C {lab_pin.sym} 2080 400 0 0 {name=l_M25_G lab=run}
C {lab_pin.sym} 2120 430 0 1 {name=l_M25_S lab=vss}
C {lab_pin.sym} 2120 400 0 1 {name=l_M25_B lab=vss}
T {inverter, long so the slow edge of run draws little, start drives the replica filter bypass} 2160 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 260 0 0 {name=R10 W=0.35 L=2150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 230 0 1 {name=l_R10_P lab=vbd}
C {lab_pin.sym} 1000 290 0 1 {name=l_R10_M lab=vb}
C {lab_pin.sym} 980 260 0 0 {name=l_R10_B lab=vss}
T {Rf 2M, 8 kHz with the 10 pF} 1060 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M27 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l_M27_D lab=vbd}
C {lab_pin.sym} 980 400 0 0 {name=l_M27_G lab=start}
C {lab_pin.sym} 1020 430 0 1 {name=l_M27_S lab=vb}
C {lab_pin.sym} 1020 400 0 1 {name=l_M27_B lab=vss}
T {bypasses Rf while the bias starts, so vb is not 20 us late} 1060 390 0 0 0.2 0.2 {}
