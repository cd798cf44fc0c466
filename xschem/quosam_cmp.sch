v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -600 0 0 {name=p1 lab=vdd}
N -1000 -600 -940 -600 {lab=vdd}
C {lab_pin.sym} -940 -600 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {iopin.sym} -1000 -540 0 0 {name=p2 lab=vss}
N -1000 -540 -940 -540 {lab=vss}
C {lab_pin.sym} -940 -540 0 1 {name=l2 sig_type=std_logic lab=vss}
C {ipin.sym} -1000 -480 0 0 {name=p3 lab=clk}
N -1000 -480 -940 -480 {lab=clk}
C {lab_pin.sym} -940 -480 0 1 {name=l3 sig_type=std_logic lab=clk}
C {ipin.sym} -1000 -420 0 0 {name=p4 lab=inp}
N -1000 -420 -940 -420 {lab=inp}
C {lab_pin.sym} -940 -420 0 1 {name=l4 sig_type=std_logic lab=inp}
C {ipin.sym} -1000 -360 0 0 {name=p5 lab=inn}
N -1000 -360 -940 -360 {lab=inn}
C {lab_pin.sym} -940 -360 0 1 {name=l5 sig_type=std_logic lab=inn}
C {ipin.sym} -1000 -300 0 0 {name=p6 lab=refp}
N -1000 -300 -940 -300 {lab=refp}
C {lab_pin.sym} -940 -300 0 1 {name=l6 sig_type=std_logic lab=refp}
C {ipin.sym} -1000 -240 0 0 {name=p7 lab=refn}
N -1000 -240 -940 -240 {lab=refn}
C {lab_pin.sym} -940 -240 0 1 {name=l7 sig_type=std_logic lab=refn}
C {opin.sym} -1000 -180 0 0 {name=p8 lab=q}
N -1000 -180 -1060 -180 {lab=q}
C {lab_pin.sym} -1060 -180 0 0 {name=l8 sig_type=std_logic lab=q}
T {STAGE 1, FOUR-INPUT TRANSCONDUCTOR} -700 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -560 0 0 {name=M_INP
W=1.2
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -580 -590 -580 -630 {lab=amp_n}
C {lab_pin.sym} -580 -630 3 0 {name=l9 sig_type=std_logic lab=amp_n}
N -580 -530 -580 -490 {lab=src}
C {lab_pin.sym} -580 -490 1 0 {name=l10 sig_type=std_logic lab=src}
N -620 -560 -660 -560 {lab=inp}
C {lab_pin.sym} -660 -560 0 0 {name=l11 sig_type=std_logic lab=inp}
N -580 -560 -540 -560 {lab=vss}
C {lab_pin.sym} -540 -560 0 1 {name=l12 sig_type=std_logic lab=vss}
T {24 um2 for no missing code, L=20 keeps the common-mode gain small} -520 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -180 -560 0 0 {name=M_REFN
W=1.2
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -160 -590 -160 -630 {lab=amp_n}
C {lab_pin.sym} -160 -630 3 0 {name=l13 sig_type=std_logic lab=amp_n}
N -160 -530 -160 -490 {lab=src}
C {lab_pin.sym} -160 -490 1 0 {name=l14 sig_type=std_logic lab=src}
N -200 -560 -240 -560 {lab=refn}
C {lab_pin.sym} -240 -560 0 0 {name=l15 sig_type=std_logic lab=refn}
N -160 -560 -120 -560 {lab=vss}
C {lab_pin.sym} -120 -560 0 1 {name=l16 sig_type=std_logic lab=vss}
T {24 um2 for no missing code, L=20 keeps the common-mode gain small} -100 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -560 0 0 {name=M_INN
W=1.2
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 260 -590 260 -630 {lab=amp_p}
C {lab_pin.sym} 260 -630 3 0 {name=l17 sig_type=std_logic lab=amp_p}
N 260 -530 260 -490 {lab=src}
C {lab_pin.sym} 260 -490 1 0 {name=l18 sig_type=std_logic lab=src}
N 220 -560 180 -560 {lab=inn}
C {lab_pin.sym} 180 -560 0 0 {name=l19 sig_type=std_logic lab=inn}
N 260 -560 300 -560 {lab=vss}
C {lab_pin.sym} 300 -560 0 1 {name=l20 sig_type=std_logic lab=vss}
T {24 um2 for no missing code, L=20 keeps the common-mode gain small} 320 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -560 0 0 {name=M_REFP
W=1.2
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 680 -590 680 -630 {lab=amp_p}
C {lab_pin.sym} 680 -630 3 0 {name=l21 sig_type=std_logic lab=amp_p}
N 680 -530 680 -490 {lab=src}
C {lab_pin.sym} 680 -490 1 0 {name=l22 sig_type=std_logic lab=src}
N 640 -560 600 -560 {lab=refp}
C {lab_pin.sym} 600 -560 0 0 {name=l23 sig_type=std_logic lab=refp}
N 680 -560 720 -560 {lab=vss}
C {lab_pin.sym} 720 -560 0 1 {name=l24 sig_type=std_logic lab=vss}
T {24 um2 for no missing code, L=20 keeps the common-mode gain small} 740 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -600 -280 0 0 {name=R_TAIL
W=0.35
L=620
model=res_high_po
spiceprefix=X
mult=1}
N -600 -310 -600 -350 {lab=src}
C {lab_pin.sym} -600 -350 3 0 {name=l25 sig_type=std_logic lab=src}
N -600 -250 -600 -210 {lab=vss}
C {lab_pin.sym} -600 -210 1 0 {name=l26 sig_type=std_logic lab=vss}
N -620 -280 -660 -280 {lab=vss}
C {lab_pin.sym} -660 -280 0 0 {name=l27 sig_type=std_logic lab=vss}
T {610k, 0.7 uA at typical} -560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -180 -280 0 0 {name=R_LOAD_P
W=0.35
L=640
model=res_high_po
spiceprefix=X
mult=1}
N -180 -310 -180 -350 {lab=vdd}
C {lab_pin.sym} -180 -350 3 0 {name=l28 sig_type=std_logic lab=vdd}
N -180 -250 -180 -210 {lab=amp_p}
C {lab_pin.sym} -180 -210 1 0 {name=l29 sig_type=std_logic lab=amp_p}
N -200 -280 -240 -280 {lab=vss}
C {lab_pin.sym} -240 -280 0 0 {name=l30 sig_type=std_logic lab=vss}
T {625k, 0.2 V drop for a gain of 2, stage-1 pole near 5 MHz} -140 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 -280 0 0 {name=R_LOAD_N
W=0.35
L=640
model=res_high_po
spiceprefix=X
mult=1}
N 240 -310 240 -350 {lab=vdd}
C {lab_pin.sym} 240 -350 3 0 {name=l31 sig_type=std_logic lab=vdd}
N 240 -250 240 -210 {lab=amp_n}
C {lab_pin.sym} 240 -210 1 0 {name=l32 sig_type=std_logic lab=amp_n}
N 220 -280 180 -280 {lab=vss}
C {lab_pin.sym} 180 -280 0 0 {name=l33 sig_type=std_logic lab=vss}
T {625k, 0.2 V drop for a gain of 2, stage-1 pole near 5 MHz} 280 -260 0 0 0.2 0.2 {}
T {STAGE 2, GAIN} -700 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 140 0 0 {name=M_GAIN_P
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -580 110 -580 70 {lab=gain_n}
C {lab_pin.sym} -580 70 3 0 {name=l34 sig_type=std_logic lab=gain_n}
N -580 170 -580 210 {lab=gsrc}
C {lab_pin.sym} -580 210 1 0 {name=l35 sig_type=std_logic lab=gsrc}
N -620 140 -660 140 {lab=amp_p}
C {lab_pin.sym} -660 140 0 0 {name=l36 sig_type=std_logic lab=amp_p}
N -580 140 -540 140 {lab=vss}
C {lab_pin.sym} -540 140 0 1 {name=l37 sig_type=std_logic lab=vss}
T {8 um2, small gate on the stage-1 pole} -520 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -180 140 0 0 {name=M_GAIN_N
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -160 110 -160 70 {lab=gain_p}
C {lab_pin.sym} -160 70 3 0 {name=l38 sig_type=std_logic lab=gain_p}
N -160 170 -160 210 {lab=gsrc}
C {lab_pin.sym} -160 210 1 0 {name=l39 sig_type=std_logic lab=gsrc}
N -200 140 -240 140 {lab=amp_n}
C {lab_pin.sym} -240 140 0 0 {name=l40 sig_type=std_logic lab=amp_n}
N -160 140 -120 140 {lab=vss}
C {lab_pin.sym} -120 140 0 1 {name=l41 sig_type=std_logic lab=vss}
T {8 um2, small gate on the stage-1 pole} -100 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 140 0 0 {name=R_GAIN_TAIL
W=0.35
L=2740
model=res_high_po
spiceprefix=X
mult=1}
N 240 110 240 70 {lab=gsrc}
C {lab_pin.sym} 240 70 3 0 {name=l42 sig_type=std_logic lab=gsrc}
N 240 170 240 210 {lab=vss}
C {lab_pin.sym} 240 210 1 0 {name=l43 sig_type=std_logic lab=vss}
N 220 140 180 140 {lab=vss}
C {lab_pin.sym} 180 140 0 0 {name=l44 sig_type=std_logic lab=vss}
T {2.7M, 0.3 uA at typical} 280 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 660 140 0 0 {name=R_GAIN_P
W=0.35
L=1030
model=res_high_po
spiceprefix=X
mult=1}
N 660 110 660 70 {lab=vdd}
C {lab_pin.sym} 660 70 3 0 {name=l45 sig_type=std_logic lab=vdd}
N 660 170 660 210 {lab=gain_p}
C {lab_pin.sym} 660 210 1 0 {name=l46 sig_type=std_logic lab=gain_p}
N 640 140 600 140 {lab=vss}
C {lab_pin.sym} 600 140 0 0 {name=l47 sig_type=std_logic lab=vss}
T {1.0M, 0.15 V drop for a gain of 3} 700 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -600 420 0 0 {name=R_GAIN_N
W=0.35
L=1030
model=res_high_po
spiceprefix=X
mult=1}
N -600 390 -600 350 {lab=vdd}
C {lab_pin.sym} -600 350 3 0 {name=l48 sig_type=std_logic lab=vdd}
N -600 450 -600 490 {lab=gain_n}
C {lab_pin.sym} -600 490 1 0 {name=l49 sig_type=std_logic lab=gain_n}
N -620 420 -660 420 {lab=vss}
C {lab_pin.sym} -660 420 0 0 {name=l50 sig_type=std_logic lab=vss}
T {1.0M, 0.15 V drop for a gain of 3} -560 440 0 0 0.2 0.2 {}
T {STAGE 3, STRONGARM LATCH} -700 700 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 840 0 0 {name=M_TAIL
W=0.42
L=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -580 810 -580 770 {lab=tail}
C {lab_pin.sym} -580 770 3 0 {name=l51 sig_type=std_logic lab=tail}
N -580 870 -580 910 {lab=vss}
C {lab_pin.sym} -580 910 1 0 {name=l52 sig_type=std_logic lab=vss}
N -620 840 -660 840 {lab=clk}
C {lab_pin.sym} -660 840 0 0 {name=l53 sig_type=std_logic lab=clk}
N -580 840 -540 840 {lab=vss}
C {lab_pin.sym} -540 840 0 1 {name=l54 sig_type=std_logic lab=vss}
T {weak tail, slow integration keeps the latch offset small} -520 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -180 840 0 0 {name=M_SET_IN
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -160 810 -160 770 {lab=sense_set}
C {lab_pin.sym} -160 770 3 0 {name=l55 sig_type=std_logic lab=sense_set}
N -160 870 -160 910 {lab=tail}
C {lab_pin.sym} -160 910 1 0 {name=l56 sig_type=std_logic lab=tail}
N -200 840 -240 840 {lab=gain_p}
C {lab_pin.sym} -240 840 0 0 {name=l57 sig_type=std_logic lab=gain_p}
N -160 840 -120 840 {lab=vss}
C {lab_pin.sym} -120 840 0 1 {name=l58 sig_type=std_logic lab=vss}
T {2 um2, its offset is divided by a gain of 7} -100 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 840 0 0 {name=M_RESET_IN
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 260 810 260 770 {lab=sense_reset}
C {lab_pin.sym} 260 770 3 0 {name=l59 sig_type=std_logic lab=sense_reset}
N 260 870 260 910 {lab=tail}
C {lab_pin.sym} 260 910 1 0 {name=l60 sig_type=std_logic lab=tail}
N 220 840 180 840 {lab=gain_n}
C {lab_pin.sym} 180 840 0 0 {name=l61 sig_type=std_logic lab=gain_n}
N 260 840 300 840 {lab=vss}
C {lab_pin.sym} 300 840 0 1 {name=l62 sig_type=std_logic lab=vss}
T {2 um2, its offset is divided by a gain of 7} 320 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 840 0 0 {name=M_LATCH_NS
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 680 810 680 770 {lab=set_n}
C {lab_pin.sym} 680 770 3 0 {name=l63 sig_type=std_logic lab=set_n}
N 680 870 680 910 {lab=sense_set}
C {lab_pin.sym} 680 910 1 0 {name=l64 sig_type=std_logic lab=sense_set}
N 640 840 600 840 {lab=reset_n}
C {lab_pin.sym} 600 840 0 0 {name=l65 sig_type=std_logic lab=reset_n}
N 680 840 720 840 {lab=vss}
C {lab_pin.sym} 720 840 0 1 {name=l66 sig_type=std_logic lab=vss}
T {0.5 um2, behind a gain of 7} 740 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 1120 0 0 {name=M_LATCH_NR
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -580 1090 -580 1050 {lab=reset_n}
C {lab_pin.sym} -580 1050 3 0 {name=l67 sig_type=std_logic lab=reset_n}
N -580 1150 -580 1190 {lab=sense_reset}
C {lab_pin.sym} -580 1190 1 0 {name=l68 sig_type=std_logic lab=sense_reset}
N -620 1120 -660 1120 {lab=set_n}
C {lab_pin.sym} -660 1120 0 0 {name=l69 sig_type=std_logic lab=set_n}
N -580 1120 -540 1120 {lab=vss}
C {lab_pin.sym} -540 1120 0 1 {name=l70 sig_type=std_logic lab=vss}
T {0.5 um2, behind a gain of 7} -520 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -180 1120 0 0 {name=M_LATCH_PS
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -160 1090 -160 1050 {lab=vdd}
C {lab_pin.sym} -160 1050 3 0 {name=l71 sig_type=std_logic lab=vdd}
N -160 1150 -160 1190 {lab=set_n}
C {lab_pin.sym} -160 1190 1 0 {name=l72 sig_type=std_logic lab=set_n}
N -200 1120 -240 1120 {lab=reset_n}
C {lab_pin.sym} -240 1120 0 0 {name=l73 sig_type=std_logic lab=reset_n}
N -160 1120 -120 1120 {lab=vdd}
C {lab_pin.sym} -120 1120 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {0.5 um2, acts late in regeneration} -100 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1120 0 0 {name=M_LATCH_PR
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 260 1090 260 1050 {lab=vdd}
C {lab_pin.sym} 260 1050 3 0 {name=l75 sig_type=std_logic lab=vdd}
N 260 1150 260 1190 {lab=reset_n}
C {lab_pin.sym} 260 1190 1 0 {name=l76 sig_type=std_logic lab=reset_n}
N 220 1120 180 1120 {lab=set_n}
C {lab_pin.sym} 180 1120 0 0 {name=l77 sig_type=std_logic lab=set_n}
N 260 1120 300 1120 {lab=vdd}
C {lab_pin.sym} 300 1120 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {0.5 um2, acts late in regeneration} 320 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 1120 0 0 {name=M_PRE_S
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 680 1090 680 1050 {lab=vdd}
C {lab_pin.sym} 680 1050 3 0 {name=l79 sig_type=std_logic lab=vdd}
N 680 1150 680 1190 {lab=set_n}
C {lab_pin.sym} 680 1190 1 0 {name=l80 sig_type=std_logic lab=set_n}
N 640 1120 600 1120 {lab=clk}
C {lab_pin.sym} 600 1120 0 0 {name=l81 sig_type=std_logic lab=clk}
N 680 1120 720 1120 {lab=vdd}
C {lab_pin.sym} 720 1120 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {minimum, precharge settles in 2 ns} 740 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 1400 0 0 {name=M_PRE_R
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -580 1370 -580 1330 {lab=vdd}
C {lab_pin.sym} -580 1330 3 0 {name=l83 sig_type=std_logic lab=vdd}
N -580 1430 -580 1470 {lab=reset_n}
C {lab_pin.sym} -580 1470 1 0 {name=l84 sig_type=std_logic lab=reset_n}
N -620 1400 -660 1400 {lab=clk}
C {lab_pin.sym} -660 1400 0 0 {name=l85 sig_type=std_logic lab=clk}
N -580 1400 -540 1400 {lab=vdd}
C {lab_pin.sym} -540 1400 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {minimum, precharge settles in 2 ns} -520 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -180 1400 0 0 {name=M_PRE_SS
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -160 1370 -160 1330 {lab=vdd}
C {lab_pin.sym} -160 1330 3 0 {name=l87 sig_type=std_logic lab=vdd}
N -160 1430 -160 1470 {lab=sense_set}
C {lab_pin.sym} -160 1470 1 0 {name=l88 sig_type=std_logic lab=sense_set}
N -200 1400 -240 1400 {lab=clk}
C {lab_pin.sym} -240 1400 0 0 {name=l89 sig_type=std_logic lab=clk}
N -160 1400 -120 1400 {lab=vdd}
C {lab_pin.sym} -120 1400 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {minimum, clears the last decision} -100 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1400 0 0 {name=M_PRE_SR
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 260 1370 260 1330 {lab=vdd}
C {lab_pin.sym} 260 1330 3 0 {name=l91 sig_type=std_logic lab=vdd}
N 260 1430 260 1470 {lab=sense_reset}
C {lab_pin.sym} 260 1470 1 0 {name=l92 sig_type=std_logic lab=sense_reset}
N 220 1400 180 1400 {lab=clk}
C {lab_pin.sym} 180 1400 0 0 {name=l93 sig_type=std_logic lab=clk}
N 260 1400 300 1400 {lab=vdd}
C {lab_pin.sym} 300 1400 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {minimum, clears the last decision} 320 1420 0 0 0.2 0.2 {}
T {OUTPUT BUFFERS AND SR LATCH} -700 1680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 1820 0 0 {name=M_SET_P
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -580 1790 -580 1750 {lab=vdd}
C {lab_pin.sym} -580 1750 3 0 {name=l95 sig_type=std_logic lab=vdd}
N -580 1850 -580 1890 {lab=set}
C {lab_pin.sym} -580 1890 1 0 {name=l96 sig_type=std_logic lab=set}
N -620 1820 -660 1820 {lab=set_n}
C {lab_pin.sym} -660 1820 0 0 {name=l97 sig_type=std_logic lab=set_n}
N -580 1820 -540 1820 {lab=vdd}
C {lab_pin.sym} -540 1820 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {minimum, same load on both outputs} -520 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -180 1820 0 0 {name=M_SET_N
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -160 1790 -160 1750 {lab=set}
C {lab_pin.sym} -160 1750 3 0 {name=l99 sig_type=std_logic lab=set}
N -160 1850 -160 1890 {lab=vss}
C {lab_pin.sym} -160 1890 1 0 {name=l100 sig_type=std_logic lab=vss}
N -200 1820 -240 1820 {lab=set_n}
C {lab_pin.sym} -240 1820 0 0 {name=l101 sig_type=std_logic lab=set_n}
N -160 1820 -120 1820 {lab=vss}
C {lab_pin.sym} -120 1820 0 1 {name=l102 sig_type=std_logic lab=vss}
T {minimum, same load on both outputs} -100 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1820 0 0 {name=M_RESET_P
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 260 1790 260 1750 {lab=vdd}
C {lab_pin.sym} 260 1750 3 0 {name=l103 sig_type=std_logic lab=vdd}
N 260 1850 260 1890 {lab=reset}
C {lab_pin.sym} 260 1890 1 0 {name=l104 sig_type=std_logic lab=reset}
N 220 1820 180 1820 {lab=reset_n}
C {lab_pin.sym} 180 1820 0 0 {name=l105 sig_type=std_logic lab=reset_n}
N 260 1820 300 1820 {lab=vdd}
C {lab_pin.sym} 300 1820 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {minimum, same load on both outputs} 320 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 1820 0 0 {name=M_RESET_N
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 680 1790 680 1750 {lab=reset}
C {lab_pin.sym} 680 1750 3 0 {name=l107 sig_type=std_logic lab=reset}
N 680 1850 680 1890 {lab=vss}
C {lab_pin.sym} 680 1890 1 0 {name=l108 sig_type=std_logic lab=vss}
N 640 1820 600 1820 {lab=reset_n}
C {lab_pin.sym} 600 1820 0 0 {name=l109 sig_type=std_logic lab=reset_n}
N 680 1820 720 1820 {lab=vss}
C {lab_pin.sym} 720 1820 0 1 {name=l110 sig_type=std_logic lab=vss}
T {minimum, same load on both outputs} 740 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 2100 0 0 {name=M_Q_PR
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -580 2070 -580 2030 {lab=vdd}
C {lab_pin.sym} -580 2030 3 0 {name=l111 sig_type=std_logic lab=vdd}
N -580 2130 -580 2170 {lab=q_stack}
C {lab_pin.sym} -580 2170 1 0 {name=l112 sig_type=std_logic lab=q_stack}
N -620 2100 -660 2100 {lab=reset}
C {lab_pin.sym} -660 2100 0 0 {name=l113 sig_type=std_logic lab=reset}
N -580 2100 -540 2100 {lab=vdd}
C {lab_pin.sym} -540 2100 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {drives one flip-flop input} -520 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -180 2100 0 0 {name=M_Q_PB
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -160 2070 -160 2030 {lab=q_stack}
C {lab_pin.sym} -160 2030 3 0 {name=l115 sig_type=std_logic lab=q_stack}
N -160 2130 -160 2170 {lab=q}
C {lab_pin.sym} -160 2170 1 0 {name=l116 sig_type=std_logic lab=q}
N -200 2100 -240 2100 {lab=qb}
C {lab_pin.sym} -240 2100 0 0 {name=l117 sig_type=std_logic lab=qb}
N -160 2100 -120 2100 {lab=vdd}
C {lab_pin.sym} -120 2100 0 1 {name=l118 sig_type=std_logic lab=vdd}
T {drives one flip-flop input} -100 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 2100 0 0 {name=M_Q_NR
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 260 2070 260 2030 {lab=q}
C {lab_pin.sym} 260 2030 3 0 {name=l119 sig_type=std_logic lab=q}
N 260 2130 260 2170 {lab=vss}
C {lab_pin.sym} 260 2170 1 0 {name=l120 sig_type=std_logic lab=vss}
N 220 2100 180 2100 {lab=reset}
C {lab_pin.sym} 180 2100 0 0 {name=l121 sig_type=std_logic lab=reset}
N 260 2100 300 2100 {lab=vss}
C {lab_pin.sym} 300 2100 0 1 {name=l122 sig_type=std_logic lab=vss}
T {minimum} 320 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 2100 0 0 {name=M_Q_NB
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 680 2070 680 2030 {lab=q}
C {lab_pin.sym} 680 2030 3 0 {name=l123 sig_type=std_logic lab=q}
N 680 2130 680 2170 {lab=vss}
C {lab_pin.sym} 680 2170 1 0 {name=l124 sig_type=std_logic lab=vss}
N 640 2100 600 2100 {lab=qb}
C {lab_pin.sym} 600 2100 0 0 {name=l125 sig_type=std_logic lab=qb}
N 680 2100 720 2100 {lab=vss}
C {lab_pin.sym} 720 2100 0 1 {name=l126 sig_type=std_logic lab=vss}
T {minimum} 740 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 2380 0 0 {name=M_QB_PS
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -580 2350 -580 2310 {lab=vdd}
C {lab_pin.sym} -580 2310 3 0 {name=l127 sig_type=std_logic lab=vdd}
N -580 2410 -580 2450 {lab=qb_stack}
C {lab_pin.sym} -580 2450 1 0 {name=l128 sig_type=std_logic lab=qb_stack}
N -620 2380 -660 2380 {lab=set}
C {lab_pin.sym} -660 2380 0 0 {name=l129 sig_type=std_logic lab=set}
N -580 2380 -540 2380 {lab=vdd}
C {lab_pin.sym} -540 2380 0 1 {name=l130 sig_type=std_logic lab=vdd}
T {matches the q side} -520 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -180 2380 0 0 {name=M_QB_PQ
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -160 2350 -160 2310 {lab=qb_stack}
C {lab_pin.sym} -160 2310 3 0 {name=l131 sig_type=std_logic lab=qb_stack}
N -160 2410 -160 2450 {lab=qb}
C {lab_pin.sym} -160 2450 1 0 {name=l132 sig_type=std_logic lab=qb}
N -200 2380 -240 2380 {lab=q}
C {lab_pin.sym} -240 2380 0 0 {name=l133 sig_type=std_logic lab=q}
N -160 2380 -120 2380 {lab=vdd}
C {lab_pin.sym} -120 2380 0 1 {name=l134 sig_type=std_logic lab=vdd}
T {matches the q side} -100 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 2380 0 0 {name=M_QB_NS
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 260 2350 260 2310 {lab=qb}
C {lab_pin.sym} 260 2310 3 0 {name=l135 sig_type=std_logic lab=qb}
N 260 2410 260 2450 {lab=vss}
C {lab_pin.sym} 260 2450 1 0 {name=l136 sig_type=std_logic lab=vss}
N 220 2380 180 2380 {lab=set}
C {lab_pin.sym} 180 2380 0 0 {name=l137 sig_type=std_logic lab=set}
N 260 2380 300 2380 {lab=vss}
C {lab_pin.sym} 300 2380 0 1 {name=l138 sig_type=std_logic lab=vss}
T {minimum} 320 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 2380 0 0 {name=M_QB_NQ
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 680 2350 680 2310 {lab=qb}
C {lab_pin.sym} 680 2310 3 0 {name=l139 sig_type=std_logic lab=qb}
N 680 2410 680 2450 {lab=vss}
C {lab_pin.sym} 680 2450 1 0 {name=l140 sig_type=std_logic lab=vss}
N 640 2380 600 2380 {lab=q}
C {lab_pin.sym} 600 2380 0 0 {name=l141 sig_type=std_logic lab=q}
N 680 2380 720 2380 {lab=vss}
C {lab_pin.sym} 720 2380 0 1 {name=l142 sig_type=std_logic lab=vss}
T {minimum} 740 2400 0 0 0.2 0.2 {}
T {WIRE LOAD ESTIMATES} -700 2660 0 0 0.4 0.4 {}
C {capa.sym} -600 2800 0 0 {name=C_AMP_P
m=1
value=2f
}
N -600 2770 -600 2730 {lab=amp_p}
C {lab_pin.sym} -600 2730 3 0 {name=l143 sig_type=std_logic lab=amp_p}
N -600 2830 -600 2870 {lab=vss}
C {lab_pin.sym} -600 2870 1 0 {name=l144 sig_type=std_logic lab=vss}
C {capa.sym} -180 2800 0 0 {name=C_AMP_N
m=1
value=2f
}
N -180 2770 -180 2730 {lab=amp_n}
C {lab_pin.sym} -180 2730 3 0 {name=l145 sig_type=std_logic lab=amp_n}
N -180 2830 -180 2870 {lab=vss}
C {lab_pin.sym} -180 2870 1 0 {name=l146 sig_type=std_logic lab=vss}
C {capa.sym} 240 2800 0 0 {name=C_SRC
m=1
value=2f
}
N 240 2770 240 2730 {lab=src}
C {lab_pin.sym} 240 2730 3 0 {name=l147 sig_type=std_logic lab=src}
N 240 2830 240 2870 {lab=vss}
C {lab_pin.sym} 240 2870 1 0 {name=l148 sig_type=std_logic lab=vss}
C {capa.sym} 660 2800 0 0 {name=C_GAIN_P
m=1
value=2f
}
N 660 2770 660 2730 {lab=gain_p}
C {lab_pin.sym} 660 2730 3 0 {name=l149 sig_type=std_logic lab=gain_p}
N 660 2830 660 2870 {lab=vss}
C {lab_pin.sym} 660 2870 1 0 {name=l150 sig_type=std_logic lab=vss}
C {capa.sym} -600 3080 0 0 {name=C_GAIN_N
m=1
value=2f
}
N -600 3050 -600 3010 {lab=gain_n}
C {lab_pin.sym} -600 3010 3 0 {name=l151 sig_type=std_logic lab=gain_n}
N -600 3110 -600 3150 {lab=vss}
C {lab_pin.sym} -600 3150 1 0 {name=l152 sig_type=std_logic lab=vss}
C {capa.sym} -180 3080 0 0 {name=C_GSRC
m=1
value=2f
}
N -180 3050 -180 3010 {lab=gsrc}
C {lab_pin.sym} -180 3010 3 0 {name=l153 sig_type=std_logic lab=gsrc}
N -180 3110 -180 3150 {lab=vss}
C {lab_pin.sym} -180 3150 1 0 {name=l154 sig_type=std_logic lab=vss}
C {capa.sym} 240 3080 0 0 {name=C_SENSE_SET
m=1
value=2f
}
N 240 3050 240 3010 {lab=sense_set}
C {lab_pin.sym} 240 3010 3 0 {name=l155 sig_type=std_logic lab=sense_set}
N 240 3110 240 3150 {lab=vss}
C {lab_pin.sym} 240 3150 1 0 {name=l156 sig_type=std_logic lab=vss}
C {capa.sym} 660 3080 0 0 {name=C_SENSE_RESET
m=1
value=2f
}
N 660 3050 660 3010 {lab=sense_reset}
C {lab_pin.sym} 660 3010 3 0 {name=l157 sig_type=std_logic lab=sense_reset}
N 660 3110 660 3150 {lab=vss}
C {lab_pin.sym} 660 3150 1 0 {name=l158 sig_type=std_logic lab=vss}
C {capa.sym} -600 3360 0 0 {name=C_SET_N
m=1
value=2f
}
N -600 3330 -600 3290 {lab=set_n}
C {lab_pin.sym} -600 3290 3 0 {name=l159 sig_type=std_logic lab=set_n}
N -600 3390 -600 3430 {lab=vss}
C {lab_pin.sym} -600 3430 1 0 {name=l160 sig_type=std_logic lab=vss}
C {capa.sym} -180 3360 0 0 {name=C_RESET_N
m=1
value=2f
}
N -180 3330 -180 3290 {lab=reset_n}
C {lab_pin.sym} -180 3290 3 0 {name=l161 sig_type=std_logic lab=reset_n}
N -180 3390 -180 3430 {lab=vss}
C {lab_pin.sym} -180 3430 1 0 {name=l162 sig_type=std_logic lab=vss}
C {capa.sym} 240 3360 0 0 {name=C_TAIL
m=1
value=2f
}
N 240 3330 240 3290 {lab=tail}
C {lab_pin.sym} 240 3290 3 0 {name=l163 sig_type=std_logic lab=tail}
N 240 3390 240 3430 {lab=vss}
C {lab_pin.sym} 240 3430 1 0 {name=l164 sig_type=std_logic lab=vss}
C {capa.sym} 660 3360 0 0 {name=C_SET
m=1
value=1f
}
N 660 3330 660 3290 {lab=set}
C {lab_pin.sym} 660 3290 3 0 {name=l165 sig_type=std_logic lab=set}
N 660 3390 660 3430 {lab=vss}
C {lab_pin.sym} 660 3430 1 0 {name=l166 sig_type=std_logic lab=vss}
C {capa.sym} -600 3640 0 0 {name=C_RESET
m=1
value=1f
}
N -600 3610 -600 3570 {lab=reset}
C {lab_pin.sym} -600 3570 3 0 {name=l167 sig_type=std_logic lab=reset}
N -600 3670 -600 3710 {lab=vss}
C {lab_pin.sym} -600 3710 1 0 {name=l168 sig_type=std_logic lab=vss}
C {capa.sym} -180 3640 0 0 {name=C_Q
m=1
value=1f
}
N -180 3610 -180 3570 {lab=q}
C {lab_pin.sym} -180 3570 3 0 {name=l169 sig_type=std_logic lab=q}
N -180 3670 -180 3710 {lab=vss}
C {lab_pin.sym} -180 3710 1 0 {name=l170 sig_type=std_logic lab=vss}
C {capa.sym} 240 3640 0 0 {name=C_QB
m=1
value=1f
}
N 240 3610 240 3570 {lab=qb}
C {lab_pin.sym} 240 3570 3 0 {name=l171 sig_type=std_logic lab=qb}
N 240 3670 240 3710 {lab=vss}
C {lab_pin.sym} 240 3710 1 0 {name=l172 sig_type=std_logic lab=vss}
