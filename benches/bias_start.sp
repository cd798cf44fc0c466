QUOSAM bias start-up from a supply ramp, with its loads on vb and ntail
vdd vdd 0 pwl(0 0 1u {vdd})
xbias vdd 0 vb ntail start quosam_bias

* VB LOADS
* Gate resistor, coupling MIM, both rectifier gates and the source MIM of the detector and of the replica, as kit devices.
xrg g vb 0 sky130_fd_pr__res_high_po W=0.35 L=69.4
xcc tap g sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4 MF=1
rtap tap 0 50
xm1 vdd g s1 0 sky130_fd_pr__nfet_01v8 L=0.5 W=112 nf=28 ad=16.24 as=17.4 pd=120.12 ps=128.7
xr2 0 s1 0 sky130_fd_pr__res_high_po W=1.41 L=433.0
xcs s1 0 sky130_fd_pr__cap_mim_m3_1 W=45 L=45 MF=1
xm2 p1 g vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr3 0 p1 0 sky130_fd_pr__res_high_po W=1.41 L=867.2
xrgr gr vb 0 sky130_fd_pr__res_high_po W=0.35 L=69.4
xccr 0 gr sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4 MF=1
xm1r vdd gr s1r 0 sky130_fd_pr__nfet_01v8 L=0.5 W=224 nf=56 ad=32.48 as=33.64 pd=240.24 ps=248.82
xr2r 0 s1r 0 sky130_fd_pr__res_high_po W=1.41 L=433.0
xr2r2 0 s1r 0 sky130_fd_pr__res_high_po W=1.41 L=433.0
xcsr s1r 0 sky130_fd_pr__cap_mim_m3_1 W=45 L=45 MF=1
xm2r p1r gr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xr3r 0 p1r 0 sky130_fd_pr__res_high_po W=1.41 L=867.2
xr3r2 0 p1r 0 sky130_fd_pr__res_high_po W=1.41 L=867.2

* NTAIL LOADS
* Tails of both followers, both preamplifier halves and the ladder sink, as kit devices over their source resistors.
* Their drains sit at vdd, so they stay saturated as in the whole circuit.
xft vdd ntail sk 0 sky130_fd_pr__nfet_01v8 L=12 W=36 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
xfr 0 sk 0 sky130_fd_pr__res_high_po W=1.41 L=115.2
xftr vdd ntail skr 0 sky130_fd_pr__nfet_01v8 L=12 W=36 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
xfrr 0 skr 0 sky130_fd_pr__res_high_po W=1.41 L=115.2
xpt vdd ntail tp 0 sky130_fd_pr__nfet_01v8 L=12 W=96 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
xpr 0 tp 0 sky130_fd_pr__res_high_po W=5 L=152.8
xptn vdd ntail tn 0 sky130_fd_pr__nfet_01v8 L=12 W=96 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
xprn 0 tn 0 sky130_fd_pr__res_high_po W=5 L=152.8
xlt vdd ntail ls 0 sky130_fd_pr__nfet_01v8 L=12 W=96 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
xlr 0 ls 0 sky130_fd_pr__res_high_po W=5 L=152.8
cw_ntail ntail 0 40f

.control
set num_threads=1
save v(vb) v(ntail)
tran 20n 60u 0

* FINAL LEVELS
let vb_final = v(vb)[length(v(vb)) - 1]
let ntail_final = v(ntail)[length(v(ntail)) - 1]
if vb_final < 0.5 | vb_final > 1.0 | ntail_final < 0.5 | ntail_final > 1.0
  echo "bias_start: vb or ntail came up outside 0.5 to 1.0 V"
  quit 1
end
let vb_late = -1
let ntail_late = -1
meas tran vb_late find v(vb) at=50u
meas tran ntail_late find v(ntail) at=50u
if abs(vb_late / vb_final - 1) > 0.002 | abs(ntail_late / ntail_final - 1) > 0.002
  echo "bias_start: vb or ntail still moves over the last 10 us"
  quit 1
end

* START TIME
let vb_error = abs(v(vb) / vb_final - 1)
let ntail_error = abs(v(ntail) / ntail_final - 1)
let vb_last = -1
let ntail_last = -1
meas tran vb_last when vb_error=0.02 cross=last
meas tran ntail_last when ntail_error=0.02 cross=last
if vb_last < 0 | ntail_last < 0
  echo "bias_start: vb or ntail never left its 2 % band"
  quit 1
end
let latest = vb_last
if ntail_last > vb_last
  let latest = ntail_last
end
let start = 1e6 * (latest - 1u)
if start < 0
  let start = 0
end
echo "start_us = $&start"
echo "vb_final = $&vb_final"
echo "ntail_final = $&ntail_final"
.endc
.end
