v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -700 -760 0 0 0.4 0.4 {}
C {iopin.sym} -660 -680 0 0 {name=p1 lab=vdd}
C {iopin.sym} -660 -640 0 0 {name=p2 lab=vss}
C {ipin.sym} -660 -600 0 0 {name=p3 lab=range_l}
C {ipin.sym} -660 -560 0 0 {name=p4 lab=ntail}
C {opin.sym} -660 -520 0 0 {name=p5 lab=refp0}
C {opin.sym} -660 -480 0 0 {name=p6 lab=refp1}
C {opin.sym} -660 -440 0 0 {name=p7 lab=refp2}
C {opin.sym} -660 -400 0 0 {name=p8 lab=refp3}
C {opin.sym} -660 -360 0 0 {name=p9 lab=refp4}
C {opin.sym} -660 -320 0 0 {name=p10 lab=refp5}
C {opin.sym} -660 -280 0 0 {name=p11 lab=refp6}
C {opin.sym} -660 -240 0 0 {name=p12 lab=refn0}
C {opin.sym} -660 -200 0 0 {name=p13 lab=refn1}
C {opin.sym} -660 -160 0 0 {name=p14 lab=refn2}
C {opin.sym} -660 -120 0 0 {name=p15 lab=refn3}
C {opin.sym} -660 -80 0 0 {name=p16 lab=refn4}
C {opin.sym} -660 -40 0 0 {name=p17 lab=refn5}
C {opin.sym} -660 0 0 0 {name=p18 lab=refn6}
C {ipin.sym} -660 40 0 0 {name=p19 lab=vcm}
T {STRING, four equal strings in parallel, pair k at plus and minus half its level about the preamplifier common mode} 0 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 -680 0 0 {name=R1 W=1.41 L=714.42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -710 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -650 0 1 {name=l2 lab=t9p}
C {lab_pin.sym} -20 -680 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 -680 0 0 {name=R1b W=1.41 L=714.42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 -710 0 1 {name=l1bt lab=vdd}
C {lab_pin.sym} 320 -650 0 1 {name=l1bb lab=t9p}
C {lab_pin.sym} 300 -680 0 0 {name=l1bs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 -680 0 0 {name=R1c W=1.41 L=714.42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 -710 0 1 {name=l1ct lab=vdd}
C {lab_pin.sym} 440 -650 0 1 {name=l1cb lab=t9p}
C {lab_pin.sym} 420 -680 0 0 {name=l1cs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 -680 0 0 {name=R1d W=1.41 L=714.42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 -710 0 1 {name=l1dt lab=vdd}
C {lab_pin.sym} 560 -650 0 1 {name=l1db lab=t9p}
C {lab_pin.sym} 540 -680 0 0 {name=l1ds lab=vss}
T {top 164.78k, trimmed so the centre sits 1.5 mV under the preamplifier common mode at typical} 60 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -580 0 0 {name=R2 W=1.41 L=147.93 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -610 0 1 {name=l4 lab=t9p}
C {lab_pin.sym} 0 -550 0 1 {name=l5 lab=t8p}
C {lab_pin.sym} -20 -580 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 -580 0 0 {name=R2b W=1.41 L=147.93 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 -610 0 1 {name=l2bt lab=t9p}
C {lab_pin.sym} 320 -550 0 1 {name=l2bb lab=t8p}
C {lab_pin.sym} 300 -580 0 0 {name=l2bs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 -580 0 0 {name=R2c W=1.41 L=147.93 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 -610 0 1 {name=l2ct lab=t9p}
C {lab_pin.sym} 440 -550 0 1 {name=l2cb lab=t8p}
C {lab_pin.sym} 420 -580 0 0 {name=l2cs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 -580 0 0 {name=R2d W=1.41 L=147.93 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 -610 0 1 {name=l2dt lab=t9p}
C {lab_pin.sym} 560 -550 0 1 {name=l2db lab=t8p}
C {lab_pin.sym} 540 -580 0 0 {name=l2ds lab=vss}
T {34.36k} 60 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -480 0 0 {name=R3 W=1.41 L=118.46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -510 0 1 {name=l7 lab=t8p}
C {lab_pin.sym} 0 -450 0 1 {name=l8 lab=t7p}
C {lab_pin.sym} -20 -480 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 -480 0 0 {name=R3b W=1.41 L=118.46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 -510 0 1 {name=l3bt lab=t8p}
C {lab_pin.sym} 320 -450 0 1 {name=l3bb lab=t7p}
C {lab_pin.sym} 300 -480 0 0 {name=l3bs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 -480 0 0 {name=R3c W=1.41 L=118.46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 -510 0 1 {name=l3ct lab=t8p}
C {lab_pin.sym} 440 -450 0 1 {name=l3cb lab=t7p}
C {lab_pin.sym} 420 -480 0 0 {name=l3cs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 -480 0 0 {name=R3d W=1.41 L=118.46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 -510 0 1 {name=l3dt lab=t8p}
C {lab_pin.sym} 560 -450 0 1 {name=l3db lab=t7p}
C {lab_pin.sym} 540 -480 0 0 {name=l3ds lab=vss}
T {27.56k} 60 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -380 0 0 {name=R4 W=1.41 L=90.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -410 0 1 {name=l10 lab=t7p}
C {lab_pin.sym} 0 -350 0 1 {name=l11 lab=t6p}
C {lab_pin.sym} -20 -380 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 -380 0 0 {name=R4b W=1.41 L=90.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 -410 0 1 {name=l4bt lab=t7p}
C {lab_pin.sym} 320 -350 0 1 {name=l4bb lab=t6p}
C {lab_pin.sym} 300 -380 0 0 {name=l4bs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 -380 0 0 {name=R4c W=1.41 L=90.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 -410 0 1 {name=l4ct lab=t7p}
C {lab_pin.sym} 440 -350 0 1 {name=l4cb lab=t6p}
C {lab_pin.sym} 420 -380 0 0 {name=l4cs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 -380 0 0 {name=R4d W=1.41 L=90.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 -410 0 1 {name=l4dt lab=t7p}
C {lab_pin.sym} 560 -350 0 1 {name=l4db lab=t6p}
C {lab_pin.sym} 540 -380 0 0 {name=l4ds lab=vss}
T {21.20k} 60 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -280 0 0 {name=R5 W=1.41 L=68.64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -310 0 1 {name=l13 lab=t6p}
C {lab_pin.sym} 0 -250 0 1 {name=l14 lab=t5p}
C {lab_pin.sym} -20 -280 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 -280 0 0 {name=R5b W=1.41 L=68.64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 -310 0 1 {name=l5bt lab=t6p}
C {lab_pin.sym} 320 -250 0 1 {name=l5bb lab=t5p}
C {lab_pin.sym} 300 -280 0 0 {name=l5bs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 -280 0 0 {name=R5c W=1.41 L=68.64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 -310 0 1 {name=l5ct lab=t6p}
C {lab_pin.sym} 440 -250 0 1 {name=l5cb lab=t5p}
C {lab_pin.sym} 420 -280 0 0 {name=l5cs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 -280 0 0 {name=R5d W=1.41 L=68.64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 -310 0 1 {name=l5dt lab=t6p}
C {lab_pin.sym} 560 -250 0 1 {name=l5db lab=t5p}
C {lab_pin.sym} 540 -280 0 0 {name=l5ds lab=vss}
T {16.10k} 60 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -180 0 0 {name=R6 W=1.41 L=48.95 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -210 0 1 {name=l16 lab=t5p}
C {lab_pin.sym} 0 -150 0 1 {name=l17 lab=t4p}
C {lab_pin.sym} -20 -180 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 -180 0 0 {name=R6b W=1.41 L=48.95 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 -210 0 1 {name=l6bt lab=t5p}
C {lab_pin.sym} 320 -150 0 1 {name=l6bb lab=t4p}
C {lab_pin.sym} 300 -180 0 0 {name=l6bs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 -180 0 0 {name=R6c W=1.41 L=48.95 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 -210 0 1 {name=l6ct lab=t5p}
C {lab_pin.sym} 440 -150 0 1 {name=l6cb lab=t4p}
C {lab_pin.sym} 420 -180 0 0 {name=l6cs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 -180 0 0 {name=R6d W=1.41 L=48.95 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 -210 0 1 {name=l6dt lab=t5p}
C {lab_pin.sym} 560 -150 0 1 {name=l6db lab=t4p}
C {lab_pin.sym} 540 -180 0 0 {name=l6ds lab=vss}
T {11.56k} 60 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -80 0 0 {name=R7 W=1.41 L=34.78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -110 0 1 {name=l19 lab=t4p}
C {lab_pin.sym} 0 -50 0 1 {name=l20 lab=t3p}
C {lab_pin.sym} -20 -80 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 -80 0 0 {name=R7b W=1.41 L=34.78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 -110 0 1 {name=l7bt lab=t4p}
C {lab_pin.sym} 320 -50 0 1 {name=l7bb lab=t3p}
C {lab_pin.sym} 300 -80 0 0 {name=l7bs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 -80 0 0 {name=R7c W=1.41 L=34.78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 -110 0 1 {name=l7ct lab=t4p}
C {lab_pin.sym} 440 -50 0 1 {name=l7cb lab=t3p}
C {lab_pin.sym} 420 -80 0 0 {name=l7cs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 -80 0 0 {name=R7d W=1.41 L=34.78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 -110 0 1 {name=l7dt lab=t4p}
C {lab_pin.sym} 560 -50 0 1 {name=l7db lab=t3p}
C {lab_pin.sym} 540 -80 0 0 {name=l7ds lab=vss}
T {8.31k} 60 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 20 0 0 {name=R8 W=1.41 L=23.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -10 0 1 {name=l22 lab=t3p}
C {lab_pin.sym} 0 50 0 1 {name=l23 lab=t2p}
C {lab_pin.sym} -20 20 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 20 0 0 {name=R8b W=1.41 L=23.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 -10 0 1 {name=l8bt lab=t3p}
C {lab_pin.sym} 320 50 0 1 {name=l8bb lab=t2p}
C {lab_pin.sym} 300 20 0 0 {name=l8bs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 20 0 0 {name=R8c W=1.41 L=23.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 -10 0 1 {name=l8ct lab=t3p}
C {lab_pin.sym} 440 50 0 1 {name=l8cb lab=t2p}
C {lab_pin.sym} 420 20 0 0 {name=l8cs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 20 0 0 {name=R8d W=1.41 L=23.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 -10 0 1 {name=l8dt lab=t3p}
C {lab_pin.sym} 560 50 0 1 {name=l8db lab=t2p}
C {lab_pin.sym} 540 20 0 0 {name=l8ds lab=vss}
T {5.80k} 60 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 120 0 0 {name=R9 W=1.41 L=15.43 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 90 0 1 {name=l25 lab=t2p}
C {lab_pin.sym} 0 150 0 1 {name=l26 lab=t1p}
C {lab_pin.sym} -20 120 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 120 0 0 {name=R9b W=1.41 L=15.43 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 90 0 1 {name=l9bt lab=t2p}
C {lab_pin.sym} 320 150 0 1 {name=l9bb lab=t1p}
C {lab_pin.sym} 300 120 0 0 {name=l9bs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 120 0 0 {name=R9c W=1.41 L=15.43 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 90 0 1 {name=l9ct lab=t2p}
C {lab_pin.sym} 440 150 0 1 {name=l9cb lab=t1p}
C {lab_pin.sym} 420 120 0 0 {name=l9cs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 120 0 0 {name=R9d W=1.41 L=15.43 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 90 0 1 {name=l9dt lab=t2p}
C {lab_pin.sym} 560 150 0 1 {name=l9db lab=t1p}
C {lab_pin.sym} 540 120 0 0 {name=l9ds lab=vss}
T {3.86k} 60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 220 0 0 {name=R10 W=1.41 L=9.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 190 0 1 {name=l28 lab=t1p}
C {lab_pin.sym} 0 250 0 1 {name=l29 lab=t0p}
C {lab_pin.sym} -20 220 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 220 0 0 {name=R10b W=1.41 L=9.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 190 0 1 {name=l10bt lab=t1p}
C {lab_pin.sym} 320 250 0 1 {name=l10bb lab=t0p}
C {lab_pin.sym} 300 220 0 0 {name=l10bs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 220 0 0 {name=R10c W=1.41 L=9.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 190 0 1 {name=l10ct lab=t1p}
C {lab_pin.sym} 440 250 0 1 {name=l10cb lab=t0p}
C {lab_pin.sym} 420 220 0 0 {name=l10cs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 220 0 0 {name=R10d W=1.41 L=9.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 190 0 1 {name=l10dt lab=t1p}
C {lab_pin.sym} 560 250 0 1 {name=l10db lab=t0p}
C {lab_pin.sym} 540 220 0 0 {name=l10ds lab=vss}
T {2.57k} 60 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 320 0 0 {name=R11 W=1.41 L=38.88 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 290 0 1 {name=l31 lab=t0p}
C {lab_pin.sym} 0 350 0 1 {name=l32 lab=t0n}
C {lab_pin.sym} -20 320 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 320 0 0 {name=R11b W=1.41 L=38.88 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 290 0 1 {name=l11bt lab=t0p}
C {lab_pin.sym} 320 350 0 1 {name=l11bb lab=t0n}
C {lab_pin.sym} 300 320 0 0 {name=l11bs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 320 0 0 {name=R11c W=1.41 L=38.88 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 290 0 1 {name=l11ct lab=t0p}
C {lab_pin.sym} 440 350 0 1 {name=l11cb lab=t0n}
C {lab_pin.sym} 420 320 0 0 {name=l11cs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 320 0 0 {name=R11d W=1.41 L=38.88 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 290 0 1 {name=l11dt lab=t0p}
C {lab_pin.sym} 560 350 0 1 {name=l11db lab=t0n}
C {lab_pin.sym} 540 320 0 0 {name=l11ds lab=vss}
T {pair 0, 9.26k, taps from the chain at typical and 1 GHz} 60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 420 0 0 {name=R12 W=1.41 L=9.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 390 0 1 {name=l34 lab=t0n}
C {lab_pin.sym} 0 450 0 1 {name=l35 lab=t1n}
C {lab_pin.sym} -20 420 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 420 0 0 {name=R12b W=1.41 L=9.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 390 0 1 {name=l12bt lab=t0n}
C {lab_pin.sym} 320 450 0 1 {name=l12bb lab=t1n}
C {lab_pin.sym} 300 420 0 0 {name=l12bs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 420 0 0 {name=R12c W=1.41 L=9.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 390 0 1 {name=l12ct lab=t0n}
C {lab_pin.sym} 440 450 0 1 {name=l12cb lab=t1n}
C {lab_pin.sym} 420 420 0 0 {name=l12cs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 420 0 0 {name=R12d W=1.41 L=9.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 390 0 1 {name=l12dt lab=t0n}
C {lab_pin.sym} 560 450 0 1 {name=l12db lab=t1n}
C {lab_pin.sym} 540 420 0 0 {name=l12ds lab=vss}
T {2.57k} 60 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=R13 W=1.41 L=15.43 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 490 0 1 {name=l37 lab=t1n}
C {lab_pin.sym} 0 550 0 1 {name=l38 lab=t2n}
C {lab_pin.sym} -20 520 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 520 0 0 {name=R13b W=1.41 L=15.43 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 490 0 1 {name=l13bt lab=t1n}
C {lab_pin.sym} 320 550 0 1 {name=l13bb lab=t2n}
C {lab_pin.sym} 300 520 0 0 {name=l13bs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 520 0 0 {name=R13c W=1.41 L=15.43 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 490 0 1 {name=l13ct lab=t1n}
C {lab_pin.sym} 440 550 0 1 {name=l13cb lab=t2n}
C {lab_pin.sym} 420 520 0 0 {name=l13cs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 520 0 0 {name=R13d W=1.41 L=15.43 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 490 0 1 {name=l13dt lab=t1n}
C {lab_pin.sym} 560 550 0 1 {name=l13db lab=t2n}
C {lab_pin.sym} 540 520 0 0 {name=l13ds lab=vss}
T {3.86k} 60 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 620 0 0 {name=R14 W=1.41 L=23.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 590 0 1 {name=l40 lab=t2n}
C {lab_pin.sym} 0 650 0 1 {name=l41 lab=t3n}
C {lab_pin.sym} -20 620 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 620 0 0 {name=R14b W=1.41 L=23.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 590 0 1 {name=l14bt lab=t2n}
C {lab_pin.sym} 320 650 0 1 {name=l14bb lab=t3n}
C {lab_pin.sym} 300 620 0 0 {name=l14bs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 620 0 0 {name=R14c W=1.41 L=23.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 590 0 1 {name=l14ct lab=t2n}
C {lab_pin.sym} 440 650 0 1 {name=l14cb lab=t3n}
C {lab_pin.sym} 420 620 0 0 {name=l14cs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 620 0 0 {name=R14d W=1.41 L=23.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 590 0 1 {name=l14dt lab=t2n}
C {lab_pin.sym} 560 650 0 1 {name=l14db lab=t3n}
C {lab_pin.sym} 540 620 0 0 {name=l14ds lab=vss}
T {5.80k} 60 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 720 0 0 {name=R15 W=1.41 L=34.78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 690 0 1 {name=l43 lab=t3n}
C {lab_pin.sym} 0 750 0 1 {name=l44 lab=t4n}
C {lab_pin.sym} -20 720 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 720 0 0 {name=R15b W=1.41 L=34.78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 690 0 1 {name=l15bt lab=t3n}
C {lab_pin.sym} 320 750 0 1 {name=l15bb lab=t4n}
C {lab_pin.sym} 300 720 0 0 {name=l15bs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 720 0 0 {name=R15c W=1.41 L=34.78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 690 0 1 {name=l15ct lab=t3n}
C {lab_pin.sym} 440 750 0 1 {name=l15cb lab=t4n}
C {lab_pin.sym} 420 720 0 0 {name=l15cs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 720 0 0 {name=R15d W=1.41 L=34.78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 690 0 1 {name=l15dt lab=t3n}
C {lab_pin.sym} 560 750 0 1 {name=l15db lab=t4n}
C {lab_pin.sym} 540 720 0 0 {name=l15ds lab=vss}
T {8.31k} 60 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 820 0 0 {name=R16 W=1.41 L=48.95 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 790 0 1 {name=l46 lab=t4n}
C {lab_pin.sym} 0 850 0 1 {name=l47 lab=t5n}
C {lab_pin.sym} -20 820 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 820 0 0 {name=R16b W=1.41 L=48.95 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 790 0 1 {name=l16bt lab=t4n}
C {lab_pin.sym} 320 850 0 1 {name=l16bb lab=t5n}
C {lab_pin.sym} 300 820 0 0 {name=l16bs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 820 0 0 {name=R16c W=1.41 L=48.95 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 790 0 1 {name=l16ct lab=t4n}
C {lab_pin.sym} 440 850 0 1 {name=l16cb lab=t5n}
C {lab_pin.sym} 420 820 0 0 {name=l16cs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 820 0 0 {name=R16d W=1.41 L=48.95 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 790 0 1 {name=l16dt lab=t4n}
C {lab_pin.sym} 560 850 0 1 {name=l16db lab=t5n}
C {lab_pin.sym} 540 820 0 0 {name=l16ds lab=vss}
T {11.56k} 60 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 920 0 0 {name=R17 W=1.41 L=68.64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 890 0 1 {name=l49 lab=t5n}
C {lab_pin.sym} 0 950 0 1 {name=l50 lab=t6n}
C {lab_pin.sym} -20 920 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 920 0 0 {name=R17b W=1.41 L=68.64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 890 0 1 {name=l17bt lab=t5n}
C {lab_pin.sym} 320 950 0 1 {name=l17bb lab=t6n}
C {lab_pin.sym} 300 920 0 0 {name=l17bs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 920 0 0 {name=R17c W=1.41 L=68.64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 890 0 1 {name=l17ct lab=t5n}
C {lab_pin.sym} 440 950 0 1 {name=l17cb lab=t6n}
C {lab_pin.sym} 420 920 0 0 {name=l17cs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 920 0 0 {name=R17d W=1.41 L=68.64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 890 0 1 {name=l17dt lab=t5n}
C {lab_pin.sym} 560 950 0 1 {name=l17db lab=t6n}
C {lab_pin.sym} 540 920 0 0 {name=l17ds lab=vss}
T {16.10k} 60 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1020 0 0 {name=R18 W=1.41 L=90.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 990 0 1 {name=l52 lab=t6n}
C {lab_pin.sym} 0 1050 0 1 {name=l53 lab=t7n}
C {lab_pin.sym} -20 1020 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 1020 0 0 {name=R18b W=1.41 L=90.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 990 0 1 {name=l18bt lab=t6n}
C {lab_pin.sym} 320 1050 0 1 {name=l18bb lab=t7n}
C {lab_pin.sym} 300 1020 0 0 {name=l18bs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 1020 0 0 {name=R18c W=1.41 L=90.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 990 0 1 {name=l18ct lab=t6n}
C {lab_pin.sym} 440 1050 0 1 {name=l18cb lab=t7n}
C {lab_pin.sym} 420 1020 0 0 {name=l18cs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 1020 0 0 {name=R18d W=1.41 L=90.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 990 0 1 {name=l18dt lab=t6n}
C {lab_pin.sym} 560 1050 0 1 {name=l18db lab=t7n}
C {lab_pin.sym} 540 1020 0 0 {name=l18ds lab=vss}
T {21.20k} 60 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1120 0 0 {name=R19 W=1.41 L=118.46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1090 0 1 {name=l55 lab=t7n}
C {lab_pin.sym} 0 1150 0 1 {name=l56 lab=t8n}
C {lab_pin.sym} -20 1120 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 1120 0 0 {name=R19b W=1.41 L=118.46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 1090 0 1 {name=l19bt lab=t7n}
C {lab_pin.sym} 320 1150 0 1 {name=l19bb lab=t8n}
C {lab_pin.sym} 300 1120 0 0 {name=l19bs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 1120 0 0 {name=R19c W=1.41 L=118.46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 1090 0 1 {name=l19ct lab=t7n}
C {lab_pin.sym} 440 1150 0 1 {name=l19cb lab=t8n}
C {lab_pin.sym} 420 1120 0 0 {name=l19cs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 1120 0 0 {name=R19d W=1.41 L=118.46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 1090 0 1 {name=l19dt lab=t7n}
C {lab_pin.sym} 560 1150 0 1 {name=l19db lab=t8n}
C {lab_pin.sym} 540 1120 0 0 {name=l19ds lab=vss}
T {27.56k} 60 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1220 0 0 {name=R20 W=1.41 L=147.93 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1190 0 1 {name=l58 lab=t8n}
C {lab_pin.sym} 0 1250 0 1 {name=l59 lab=t9n}
C {lab_pin.sym} -20 1220 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 1220 0 0 {name=R20b W=1.41 L=147.93 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 1190 0 1 {name=l20bt lab=t8n}
C {lab_pin.sym} 320 1250 0 1 {name=l20bb lab=t9n}
C {lab_pin.sym} 300 1220 0 0 {name=l20bs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 1220 0 0 {name=R20c W=1.41 L=147.93 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 1190 0 1 {name=l20ct lab=t8n}
C {lab_pin.sym} 440 1250 0 1 {name=l20cb lab=t9n}
C {lab_pin.sym} 420 1220 0 0 {name=l20cs lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 1220 0 0 {name=R20d W=1.41 L=147.93 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 1190 0 1 {name=l20dt lab=t8n}
C {lab_pin.sym} 560 1250 0 1 {name=l20db lab=t9n}
C {lab_pin.sym} 540 1220 0 0 {name=l20ds lab=vss}
T {34.36k} 60 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1360 0 0 {name=M1 L=12 W=96 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l61 lab=lc}
C {lab_pin.sym} 20 1390 0 1 {name=l62 lab=ls}
C {lab_pin.sym} -20 1360 0 0 {name=l63 lab=ntail}
C {lab_pin.sym} 20 1360 0 1 {name=l64 lab=vss}
T {sink, copy of one preamplifier tail (8 ntail units)} 60 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=R21 W=5 L=152.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1470 0 1 {name=l65 lab=ls}
C {lab_pin.sym} 0 1530 0 1 {name=l66 lab=vss}
C {lab_pin.sym} -20 1500 0 0 {name=l67 lab=vss}
T {copy of the preamplifier tail resistor} 60 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 1360 0 0 {name=MC L=2 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 1330 0 1 {name=l90 lab=t9n}
C {lab_pin.sym} -280 1390 0 1 {name=l91 lab=lc}
C {lab_pin.sym} -320 1360 0 0 {name=l92 lab=vcm}
C {lab_pin.sym} -280 1360 0 1 {name=l93 lab=lc}
T {copy of a preamplifier input device on the replica output, so the sink sits at the tail voltage} -560 1420 0 0 0.2 0.2 {}
T {RANGE CONTROL} 800 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -680 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -710 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 820 -650 0 1 {name=l69 lab=rlb}
C {lab_pin.sym} 780 -680 0 0 {name=l70 lab=range_l}
C {lab_pin.sym} 820 -680 0 1 {name=l71 lab=vdd}
T {inverter} 860 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -580 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -610 0 1 {name=l72 lab=rlb}
C {lab_pin.sym} 820 -550 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 780 -580 0 0 {name=l74 lab=range_l}
C {lab_pin.sym} 820 -580 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -460 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -490 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 820 -430 0 1 {name=l77 lab=rl}
C {lab_pin.sym} 780 -460 0 0 {name=l78 lab=rlb}
C {lab_pin.sym} 820 -460 0 1 {name=l79 lab=vdd}
T {inverter} 860 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -360 0 0 {name=M5 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -390 0 1 {name=l80 lab=rl}
C {lab_pin.sym} 820 -330 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 780 -360 0 0 {name=l82 lab=rlb}
C {lab_pin.sym} 820 -360 0 1 {name=l83 lab=vss}
T {WINDOW, comparator j takes pair j in range H and pair j+3 in range L} 1600 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -680 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -710 0 1 {name=l84 lab=refp0}
C {lab_pin.sym} 1620 -650 0 1 {name=l85 lab=t0p}
C {lab_pin.sym} 1580 -680 0 0 {name=l86 lab=rlb}
C {lab_pin.sym} 1620 -680 0 1 {name=l87 lab=vss}
T {range H switch} 1660 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -580 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -610 0 1 {name=l88 lab=t0p}
C {lab_pin.sym} 1620 -550 0 1 {name=l89 lab=refp0}
C {lab_pin.sym} 1580 -580 0 0 {name=l90 lab=rl}
C {lab_pin.sym} 1620 -580 0 1 {name=l91 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -440 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -470 0 1 {name=l92 lab=refp0}
C {lab_pin.sym} 1620 -410 0 1 {name=l93 lab=t3p}
C {lab_pin.sym} 1580 -440 0 0 {name=l94 lab=rl}
C {lab_pin.sym} 1620 -440 0 1 {name=l95 lab=vss}
T {range L switch} 1660 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -340 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -370 0 1 {name=l96 lab=t3p}
C {lab_pin.sym} 1620 -310 0 1 {name=l97 lab=refp0}
C {lab_pin.sym} 1580 -340 0 0 {name=l98 lab=rlb}
C {lab_pin.sym} 1620 -340 0 1 {name=l99 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -200 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -230 0 1 {name=l100 lab=refp0}
C {lab_pin.sym} 1600 -170 0 1 {name=l101 lab=vss}
T {0.51 pF, holds the tap against kickback} 1660 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -680 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -710 0 1 {name=l102 lab=refn0}
C {lab_pin.sym} 2320 -650 0 1 {name=l103 lab=t0n}
C {lab_pin.sym} 2280 -680 0 0 {name=l104 lab=rlb}
C {lab_pin.sym} 2320 -680 0 1 {name=l105 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -580 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -610 0 1 {name=l106 lab=t0n}
C {lab_pin.sym} 2320 -550 0 1 {name=l107 lab=refn0}
C {lab_pin.sym} 2280 -580 0 0 {name=l108 lab=rl}
C {lab_pin.sym} 2320 -580 0 1 {name=l109 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -440 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -470 0 1 {name=l110 lab=refn0}
C {lab_pin.sym} 2320 -410 0 1 {name=l111 lab=t3n}
C {lab_pin.sym} 2280 -440 0 0 {name=l112 lab=rl}
C {lab_pin.sym} 2320 -440 0 1 {name=l113 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -340 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -370 0 1 {name=l114 lab=t3n}
C {lab_pin.sym} 2320 -310 0 1 {name=l115 lab=refn0}
C {lab_pin.sym} 2280 -340 0 0 {name=l116 lab=rlb}
C {lab_pin.sym} 2320 -340 0 1 {name=l117 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -200 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 -230 0 1 {name=l118 lab=refn0}
C {lab_pin.sym} 2300 -170 0 1 {name=l119 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -680 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -710 0 1 {name=l120 lab=refp1}
C {lab_pin.sym} 3020 -650 0 1 {name=l121 lab=t1p}
C {lab_pin.sym} 2980 -680 0 0 {name=l122 lab=rlb}
C {lab_pin.sym} 3020 -680 0 1 {name=l123 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -580 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -610 0 1 {name=l124 lab=t1p}
C {lab_pin.sym} 3020 -550 0 1 {name=l125 lab=refp1}
C {lab_pin.sym} 2980 -580 0 0 {name=l126 lab=rl}
C {lab_pin.sym} 3020 -580 0 1 {name=l127 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -440 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -470 0 1 {name=l128 lab=refp1}
C {lab_pin.sym} 3020 -410 0 1 {name=l129 lab=t4p}
C {lab_pin.sym} 2980 -440 0 0 {name=l130 lab=rl}
C {lab_pin.sym} 3020 -440 0 1 {name=l131 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -340 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -370 0 1 {name=l132 lab=t4p}
C {lab_pin.sym} 3020 -310 0 1 {name=l133 lab=refp1}
C {lab_pin.sym} 2980 -340 0 0 {name=l134 lab=rlb}
C {lab_pin.sym} 3020 -340 0 1 {name=l135 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -200 0 0 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -230 0 1 {name=l136 lab=refp1}
C {lab_pin.sym} 3000 -170 0 1 {name=l137 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -680 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -710 0 1 {name=l138 lab=refn1}
C {lab_pin.sym} 3720 -650 0 1 {name=l139 lab=t1n}
C {lab_pin.sym} 3680 -680 0 0 {name=l140 lab=rlb}
C {lab_pin.sym} 3720 -680 0 1 {name=l141 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -580 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -610 0 1 {name=l142 lab=t1n}
C {lab_pin.sym} 3720 -550 0 1 {name=l143 lab=refn1}
C {lab_pin.sym} 3680 -580 0 0 {name=l144 lab=rl}
C {lab_pin.sym} 3720 -580 0 1 {name=l145 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -440 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -470 0 1 {name=l146 lab=refn1}
C {lab_pin.sym} 3720 -410 0 1 {name=l147 lab=t4n}
C {lab_pin.sym} 3680 -440 0 0 {name=l148 lab=rl}
C {lab_pin.sym} 3720 -440 0 1 {name=l149 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -340 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -370 0 1 {name=l150 lab=t4n}
C {lab_pin.sym} 3720 -310 0 1 {name=l151 lab=refn1}
C {lab_pin.sym} 3680 -340 0 0 {name=l152 lab=rlb}
C {lab_pin.sym} 3720 -340 0 1 {name=l153 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 -200 0 0 {name=C4 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 3700 -230 0 1 {name=l154 lab=refn1}
C {lab_pin.sym} 3700 -170 0 1 {name=l155 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -680 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -710 0 1 {name=l156 lab=refp2}
C {lab_pin.sym} 4420 -650 0 1 {name=l157 lab=t2p}
C {lab_pin.sym} 4380 -680 0 0 {name=l158 lab=rlb}
C {lab_pin.sym} 4420 -680 0 1 {name=l159 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -580 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -610 0 1 {name=l160 lab=t2p}
C {lab_pin.sym} 4420 -550 0 1 {name=l161 lab=refp2}
C {lab_pin.sym} 4380 -580 0 0 {name=l162 lab=rl}
C {lab_pin.sym} 4420 -580 0 1 {name=l163 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -440 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -470 0 1 {name=l164 lab=refp2}
C {lab_pin.sym} 4420 -410 0 1 {name=l165 lab=t5p}
C {lab_pin.sym} 4380 -440 0 0 {name=l166 lab=rl}
C {lab_pin.sym} 4420 -440 0 1 {name=l167 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -340 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -370 0 1 {name=l168 lab=t5p}
C {lab_pin.sym} 4420 -310 0 1 {name=l169 lab=refp2}
C {lab_pin.sym} 4380 -340 0 0 {name=l170 lab=rlb}
C {lab_pin.sym} 4420 -340 0 1 {name=l171 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 -200 0 0 {name=C5 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 4400 -230 0 1 {name=l172 lab=refp2}
C {lab_pin.sym} 4400 -170 0 1 {name=l173 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5100 -680 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 -710 0 1 {name=l174 lab=refn2}
C {lab_pin.sym} 5120 -650 0 1 {name=l175 lab=t2n}
C {lab_pin.sym} 5080 -680 0 0 {name=l176 lab=rlb}
C {lab_pin.sym} 5120 -680 0 1 {name=l177 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -580 0 0 {name=M27 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 -610 0 1 {name=l178 lab=t2n}
C {lab_pin.sym} 5120 -550 0 1 {name=l179 lab=refn2}
C {lab_pin.sym} 5080 -580 0 0 {name=l180 lab=rl}
C {lab_pin.sym} 5120 -580 0 1 {name=l181 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5100 -440 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 -470 0 1 {name=l182 lab=refn2}
C {lab_pin.sym} 5120 -410 0 1 {name=l183 lab=t5n}
C {lab_pin.sym} 5080 -440 0 0 {name=l184 lab=rl}
C {lab_pin.sym} 5120 -440 0 1 {name=l185 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -340 0 0 {name=M29 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 -370 0 1 {name=l186 lab=t5n}
C {lab_pin.sym} 5120 -310 0 1 {name=l187 lab=refn2}
C {lab_pin.sym} 5080 -340 0 0 {name=l188 lab=rlb}
C {lab_pin.sym} 5120 -340 0 1 {name=l189 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5100 -200 0 0 {name=C6 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 5100 -230 0 1 {name=l190 lab=refn2}
C {lab_pin.sym} 5100 -170 0 1 {name=l191 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5800 -680 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 -710 0 1 {name=l192 lab=refp3}
C {lab_pin.sym} 5820 -650 0 1 {name=l193 lab=t3p}
C {lab_pin.sym} 5780 -680 0 0 {name=l194 lab=rlb}
C {lab_pin.sym} 5820 -680 0 1 {name=l195 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5800 -580 0 0 {name=M31 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 -610 0 1 {name=l196 lab=t3p}
C {lab_pin.sym} 5820 -550 0 1 {name=l197 lab=refp3}
C {lab_pin.sym} 5780 -580 0 0 {name=l198 lab=rl}
C {lab_pin.sym} 5820 -580 0 1 {name=l199 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5800 -440 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 -470 0 1 {name=l200 lab=refp3}
C {lab_pin.sym} 5820 -410 0 1 {name=l201 lab=t6p}
C {lab_pin.sym} 5780 -440 0 0 {name=l202 lab=rl}
C {lab_pin.sym} 5820 -440 0 1 {name=l203 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5800 -340 0 0 {name=M33 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 -370 0 1 {name=l204 lab=t6p}
C {lab_pin.sym} 5820 -310 0 1 {name=l205 lab=refp3}
C {lab_pin.sym} 5780 -340 0 0 {name=l206 lab=rlb}
C {lab_pin.sym} 5820 -340 0 1 {name=l207 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5800 -200 0 0 {name=C7 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 5800 -230 0 1 {name=l208 lab=refp3}
C {lab_pin.sym} 5800 -170 0 1 {name=l209 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 220 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 190 0 1 {name=l210 lab=refn3}
C {lab_pin.sym} 1620 250 0 1 {name=l211 lab=t3n}
C {lab_pin.sym} 1580 220 0 0 {name=l212 lab=rlb}
C {lab_pin.sym} 1620 220 0 1 {name=l213 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 320 0 0 {name=M35 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 290 0 1 {name=l214 lab=t3n}
C {lab_pin.sym} 1620 350 0 1 {name=l215 lab=refn3}
C {lab_pin.sym} 1580 320 0 0 {name=l216 lab=rl}
C {lab_pin.sym} 1620 320 0 1 {name=l217 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 460 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 430 0 1 {name=l218 lab=refn3}
C {lab_pin.sym} 1620 490 0 1 {name=l219 lab=t6n}
C {lab_pin.sym} 1580 460 0 0 {name=l220 lab=rl}
C {lab_pin.sym} 1620 460 0 1 {name=l221 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 560 0 0 {name=M37 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 530 0 1 {name=l222 lab=t6n}
C {lab_pin.sym} 1620 590 0 1 {name=l223 lab=refn3}
C {lab_pin.sym} 1580 560 0 0 {name=l224 lab=rlb}
C {lab_pin.sym} 1620 560 0 1 {name=l225 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 700 0 0 {name=C8 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 670 0 1 {name=l226 lab=refn3}
C {lab_pin.sym} 1600 730 0 1 {name=l227 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 220 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 190 0 1 {name=l228 lab=refp4}
C {lab_pin.sym} 2320 250 0 1 {name=l229 lab=t4p}
C {lab_pin.sym} 2280 220 0 0 {name=l230 lab=rlb}
C {lab_pin.sym} 2320 220 0 1 {name=l231 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 320 0 0 {name=M39 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 290 0 1 {name=l232 lab=t4p}
C {lab_pin.sym} 2320 350 0 1 {name=l233 lab=refp4}
C {lab_pin.sym} 2280 320 0 0 {name=l234 lab=rl}
C {lab_pin.sym} 2320 320 0 1 {name=l235 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 460 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 430 0 1 {name=l236 lab=refp4}
C {lab_pin.sym} 2320 490 0 1 {name=l237 lab=t7p}
C {lab_pin.sym} 2280 460 0 0 {name=l238 lab=rl}
C {lab_pin.sym} 2320 460 0 1 {name=l239 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 560 0 0 {name=M41 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 530 0 1 {name=l240 lab=t7p}
C {lab_pin.sym} 2320 590 0 1 {name=l241 lab=refp4}
C {lab_pin.sym} 2280 560 0 0 {name=l242 lab=rlb}
C {lab_pin.sym} 2320 560 0 1 {name=l243 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 700 0 0 {name=C9 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 670 0 1 {name=l244 lab=refp4}
C {lab_pin.sym} 2300 730 0 1 {name=l245 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 220 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 190 0 1 {name=l246 lab=refn4}
C {lab_pin.sym} 3020 250 0 1 {name=l247 lab=t4n}
C {lab_pin.sym} 2980 220 0 0 {name=l248 lab=rlb}
C {lab_pin.sym} 3020 220 0 1 {name=l249 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 320 0 0 {name=M43 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 290 0 1 {name=l250 lab=t4n}
C {lab_pin.sym} 3020 350 0 1 {name=l251 lab=refn4}
C {lab_pin.sym} 2980 320 0 0 {name=l252 lab=rl}
C {lab_pin.sym} 3020 320 0 1 {name=l253 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 460 0 0 {name=M44 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 430 0 1 {name=l254 lab=refn4}
C {lab_pin.sym} 3020 490 0 1 {name=l255 lab=t7n}
C {lab_pin.sym} 2980 460 0 0 {name=l256 lab=rl}
C {lab_pin.sym} 3020 460 0 1 {name=l257 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 560 0 0 {name=M45 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 530 0 1 {name=l258 lab=t7n}
C {lab_pin.sym} 3020 590 0 1 {name=l259 lab=refn4}
C {lab_pin.sym} 2980 560 0 0 {name=l260 lab=rlb}
C {lab_pin.sym} 3020 560 0 1 {name=l261 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 700 0 0 {name=C10 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 670 0 1 {name=l262 lab=refn4}
C {lab_pin.sym} 3000 730 0 1 {name=l263 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3700 220 0 0 {name=M46 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 190 0 1 {name=l264 lab=refp5}
C {lab_pin.sym} 3720 250 0 1 {name=l265 lab=t5p}
C {lab_pin.sym} 3680 220 0 0 {name=l266 lab=rlb}
C {lab_pin.sym} 3720 220 0 1 {name=l267 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3700 320 0 0 {name=M47 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 290 0 1 {name=l268 lab=t5p}
C {lab_pin.sym} 3720 350 0 1 {name=l269 lab=refp5}
C {lab_pin.sym} 3680 320 0 0 {name=l270 lab=rl}
C {lab_pin.sym} 3720 320 0 1 {name=l271 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3700 460 0 0 {name=M48 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 430 0 1 {name=l272 lab=refp5}
C {lab_pin.sym} 3720 490 0 1 {name=l273 lab=t8p}
C {lab_pin.sym} 3680 460 0 0 {name=l274 lab=rl}
C {lab_pin.sym} 3720 460 0 1 {name=l275 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3700 560 0 0 {name=M49 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 530 0 1 {name=l276 lab=t8p}
C {lab_pin.sym} 3720 590 0 1 {name=l277 lab=refp5}
C {lab_pin.sym} 3680 560 0 0 {name=l278 lab=rlb}
C {lab_pin.sym} 3720 560 0 1 {name=l279 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 700 0 0 {name=C11 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 3700 670 0 1 {name=l280 lab=refp5}
C {lab_pin.sym} 3700 730 0 1 {name=l281 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4400 220 0 0 {name=M50 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 190 0 1 {name=l282 lab=refn5}
C {lab_pin.sym} 4420 250 0 1 {name=l283 lab=t5n}
C {lab_pin.sym} 4380 220 0 0 {name=l284 lab=rlb}
C {lab_pin.sym} 4420 220 0 1 {name=l285 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4400 320 0 0 {name=M51 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 290 0 1 {name=l286 lab=t5n}
C {lab_pin.sym} 4420 350 0 1 {name=l287 lab=refn5}
C {lab_pin.sym} 4380 320 0 0 {name=l288 lab=rl}
C {lab_pin.sym} 4420 320 0 1 {name=l289 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4400 460 0 0 {name=M52 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 430 0 1 {name=l290 lab=refn5}
C {lab_pin.sym} 4420 490 0 1 {name=l291 lab=t8n}
C {lab_pin.sym} 4380 460 0 0 {name=l292 lab=rl}
C {lab_pin.sym} 4420 460 0 1 {name=l293 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4400 560 0 0 {name=M53 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 530 0 1 {name=l294 lab=t8n}
C {lab_pin.sym} 4420 590 0 1 {name=l295 lab=refn5}
C {lab_pin.sym} 4380 560 0 0 {name=l296 lab=rlb}
C {lab_pin.sym} 4420 560 0 1 {name=l297 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 700 0 0 {name=C12 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 4400 670 0 1 {name=l298 lab=refn5}
C {lab_pin.sym} 4400 730 0 1 {name=l299 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5100 220 0 0 {name=M54 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 190 0 1 {name=l300 lab=refp6}
C {lab_pin.sym} 5120 250 0 1 {name=l301 lab=t6p}
C {lab_pin.sym} 5080 220 0 0 {name=l302 lab=rlb}
C {lab_pin.sym} 5120 220 0 1 {name=l303 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5100 320 0 0 {name=M55 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 290 0 1 {name=l304 lab=t6p}
C {lab_pin.sym} 5120 350 0 1 {name=l305 lab=refp6}
C {lab_pin.sym} 5080 320 0 0 {name=l306 lab=rl}
C {lab_pin.sym} 5120 320 0 1 {name=l307 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5100 460 0 0 {name=M56 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 430 0 1 {name=l308 lab=refp6}
C {lab_pin.sym} 5120 490 0 1 {name=l309 lab=t9p}
C {lab_pin.sym} 5080 460 0 0 {name=l310 lab=rl}
C {lab_pin.sym} 5120 460 0 1 {name=l311 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5100 560 0 0 {name=M57 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 530 0 1 {name=l312 lab=t9p}
C {lab_pin.sym} 5120 590 0 1 {name=l313 lab=refp6}
C {lab_pin.sym} 5080 560 0 0 {name=l314 lab=rlb}
C {lab_pin.sym} 5120 560 0 1 {name=l315 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5100 700 0 0 {name=C13 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 5100 670 0 1 {name=l316 lab=refp6}
C {lab_pin.sym} 5100 730 0 1 {name=l317 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5800 220 0 0 {name=M58 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 190 0 1 {name=l318 lab=refn6}
C {lab_pin.sym} 5820 250 0 1 {name=l319 lab=t6n}
C {lab_pin.sym} 5780 220 0 0 {name=l320 lab=rlb}
C {lab_pin.sym} 5820 220 0 1 {name=l321 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5800 320 0 0 {name=M59 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 290 0 1 {name=l322 lab=t6n}
C {lab_pin.sym} 5820 350 0 1 {name=l323 lab=refn6}
C {lab_pin.sym} 5780 320 0 0 {name=l324 lab=rl}
C {lab_pin.sym} 5820 320 0 1 {name=l325 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5800 460 0 0 {name=M60 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 430 0 1 {name=l326 lab=refn6}
C {lab_pin.sym} 5820 490 0 1 {name=l327 lab=t9n}
C {lab_pin.sym} 5780 460 0 0 {name=l328 lab=rl}
C {lab_pin.sym} 5820 460 0 1 {name=l329 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5800 560 0 0 {name=M61 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 530 0 1 {name=l330 lab=t9n}
C {lab_pin.sym} 5820 590 0 1 {name=l331 lab=refn6}
C {lab_pin.sym} 5780 560 0 0 {name=l332 lab=rlb}
C {lab_pin.sym} 5820 560 0 1 {name=l333 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5800 700 0 0 {name=C14 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 5800 670 0 1 {name=l334 lab=refn6}
C {lab_pin.sym} 5800 730 0 1 {name=l335 lab=vss}
