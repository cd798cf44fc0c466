QUOSAM analog front with its seven comparators, clocked at 10 MHz, driven by PRBS7 from 50 ohm

.param range_bit = 0
.param step = 50p
.param stop = 1.025u
.csparam step = {step}
.csparam stop = {stop}

.include $ROOT/spice/quosam_front.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND RANGE PIN
vdd vdd 0 {vdd}
vrange range_l 0 {range_bit * vdd}

* CLOCK THROUGH A KIT INVERTER
* Rising edges at 50 ns and every 100 ns after.
vckin ckin 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
xckbuf ckin 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4

* SOURCE
* staircase.inc drives node amp with the open-circuit peak amplitude in volts, and
* pattern.inc drives node bits with the repeating pattern between -1 and 1.
.include staircase.inc
.include pattern.inc
bsig src 0 v = v(amp) * v(bits)
rsrc src tap 50

* FRONT
xfront vdd 0 tap range_l clk th0 th1 th2 th3 th4 th5 th6 quosam_front

.option reltol=1e-4

.control
set num_threads=1
save v(th0) v(th1) v(th2) v(th3) v(th4) v(th5) v(th6)
tran $&step $&stop 0
.include measures.inc
.endc

.end
