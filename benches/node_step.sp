QUOSAM chain settling node by node, 200 MHz step from zero to 113 mV and back, whole front clocked

.param level = 0.113

* SUPPLY, CLOCK AND RANGE
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
vckin ckin 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
xckbuf ckin 0 0 bench bench clk sky130_fd_sc_hd__inv_4
vrange range_l 0 0

* SOURCE
vamp amp 0 pwl(0 0 0.525u 0 0.526u {level} 2.525u {level} 2.526u 0)
bsig src 0 v = v(amp) * sin(1.256637061e9 * time)
rsrc src tap 50

* FRONT
.include $ROOT/spice/quosam_front.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
xfront vdd 0 tap range_l clk th0 th1 th2 th3 th4 th5 th6 quosam_front

.option reltol=1e-4

.control
set num_threads=1
save v(xfront.xdet.d1) v(xfront.xdet.d1r) v(xfront.xdet.d2) v(xfront.xdet.d2r) v(xfront.det_out)
+ v(xfront.rep_out) v(xfront.pre_p) v(xfront.pre_n)
tran 250p 4.6u 0
let first = v(xfront.xdet.d1r) - v(xfront.xdet.d1)
let second = v(xfront.xdet.d2) - v(xfront.xdet.d2r)
let detector = v(xfront.det_out) - v(xfront.rep_out)
let chain = v(xfront.pre_p) - v(xfront.pre_n)
.include measures.inc
.endc

.end
