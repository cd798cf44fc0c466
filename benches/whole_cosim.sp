QUOSAM whole circuit, logic in Icarus through d_cosim, 10 MHz clock, sine from 50 ohm

.param frequency = 200e6
.param supply_start = {vdd}
.param supply_step = 0
.param step_at = 1
.param release = 150n
.param step = 250p
.param stop = 2.525u
.csparam step = {step}
.csparam stop = {stop}

.include $ROOT/spice/quosam_front.spice
.include $ROOT/spice/quosam.spice
* The logic differs from whole_cells.sp alone. It can't be chosen by .if in one deck, because
* ngspice keeps the first definition of quosam_logic even from a branch that is not taken.
.include $ROOT/spice/quosam_logic_cosim.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
* The circuit's supply ramps from supply_start over the first microsecond, and steps by
* supply_step with a 1 ns edge at step_at, which must come later.
vdd vdd 0 pwl(0 {supply_start} 1u {vdd} {step_at} {vdd} {step_at + 1n} {vdd + supply_step})
vbench bench 0 {vdd}

* CLOCK THROUGH A KIT INVERTER
* Rising edges at 50 ns and every 100 ns after, from the bench's own supply.
vckin ckin 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
xckbuf ckin 0 0 bench bench clk sky130_fd_sc_hd__inv_4

* RESET
vrst rst_n 0 pwl(0 0 {release} 0 {release + 0.2n} {vdd})

* SOURCE AND RANGE PIN
* stimulus.inc drives node amp with the open-circuit peak amplitude in volts, and the range pin.
.include stimulus.inc
bsig src 0 v = v(amp) * sin({2 * pi * frequency} * time)
rsrc src tap 50

* CIRCUIT
xquosam vdd 0 tap clk range_l rst_n code0 code1 code2 los quosam
cl0 code0 0 5f
cl1 code1 0 5f
cl2 code2 0 5f
cl3 los 0 5f

* Every code is read with a margin of 1 dB or more, so ngspice's default reltol of 1e-3 serves
* here. The chain decks keep 1e-4 for their averages.
.option reltol=1e-3

.control
set num_threads=1
save v(code0) v(code1) v(code2) v(los) v(vdd) v(xquosam.xfront.start)
tran $&step $&stop 0
.include measures.inc
.endc

.end
