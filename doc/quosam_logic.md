# QUOSAM logic

The logic turns the seven comparator outputs into the 3-bit strength code and the loss-of-signal flag. The comparators decide on the rising edge of clk, and the logic samples therm on the falling edge, half a period later, so the SR latches have settled well before they are read.

Each sample is bubble-corrected before it is counted. Bit i of the corrected word is the majority of therm[i-1], therm[i] and therm[i+1], with a 1 taken below therm[0] and a 0 above therm[6]. The code is the number of ones in the corrected word. A single bubble such as 0101111 therefore reads as code 5, and so does 0011011, which a plain count of ones would read as 4.

LOS has hysteresis. A counter holds the number of consecutive samples at code 0 and saturates at 7. los is asserted at the eighth such sample. Any other code clears the counter. los is released at the first sample at code 2 or more, while code 1 leaves it as it is.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 10 MHz clock, therm is sampled on its falling edge |
| rst_n | in | 1 | asynchronous reset, active low |
| therm | in | 7 | comparator outputs, therm[0] is comparator 1 (lowest threshold) |
| code | out | 3 | bubble-corrected strength code |
| los | out | 1 | loss-of-signal flag, active high |

## Registers

Every register is clocked on the falling edge of clk and is reset by rst_n.

| Register | Width | Reset | Function |
|---|---|---|---|
| code | 3 | 0 | code of the last sample |
| los | 1 | 1 | loss-of-signal flag |
| zero_count | 3 | 0 | consecutive samples at code 0, saturating at 7 |

## SPICE forms

The logic is simulated in ngspice in two forms with the same subcircuit name and the same ports, in this order: vdd vss clk rst_n therm0 to therm6, code0 to code2, los. A deck includes exactly one of them.

| Form | File | Include in a deck |
|---|---|---|
| kit cells | build/logic/quosam_logic.spice | `.include $ROOT/build/logic/quosam_logic.spice` |
| RTL through d_cosim | spice/quosam_logic_cosim.spice | `.include $ROOT/spice/quosam_logic_cosim.spice` |

The cell form is the Yosys netlist of sky130_fd_sc_hd cells, mapped with the typical Liberty. It holds 46 cells and 471 transistors, with VPWR and VPB on vdd and VGND and VNB on vss. A plain deck needs no include of the kit's cell SPICE, because signoff finds the sky130_fd_sc_hd cells that it instantiates and adds their subcircuits. A command bench gets no such cells in $SIGNOFF_NETLIST, so its decks must include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice themselves, or the configuration must list that file under the include key of [spice].

The d_cosim form runs build/logic/quosam_logic.vvp in Icarus. The adc_bridge inputs switch at vdd/2, the dac_bridge outputs swing from 0 V to vdd with 0.2 ns edges, and the bridges and d_cosim each add 10 ps. Note that these levels follow the deck's vdd parameter and not the vdd pin, so this form must not be used where the supply is ramped. The model finds the compiled RTL through $ROOT, and signoff links it into the run folder of a plain deck. A command bench must write the path out itself.

The compiled RTL is wrapped in quosam_logic_cosim, which passes the pins to quosam_logic as one input vector and one output vector. d_cosim hands Icarus the first input values without an event, so a reset that is low from time zero would never reach the flops. The wrapper keeps the core's rst_n high for the first picosecond and then lets it follow the pin. Without any reset the outputs are unknown and sit at vdd/2.

## Builds

`make logic` builds the three files below from rtl/quosam_logic.sv. It needs PDK_ROOT, Yosys, Icarus Verilog and Python 3.

| File | Made by |
|---|---|
| build/logic/quosam_logic.v | Yosys, scripts/synth.tcl |
| build/logic/quosam_logic.spice | scripts/netlist_spice.py, from the Yosys JSON netlist and the pin order of the kit's cell SPICE |
| build/logic/quosam_logic.vvp | iverilog, rtl/quosam_logic_cosim.sv and rtl/quosam_logic.sv |

## Checks run so far

We ran one short deck on each form with `signoff sim` on a scratch configuration, at a 10 MHz clock for 2 us with a 20 ps maximum step (`tran 20p 2u 0 20p`). The decks are not kept in the project. The sequence was reset, 0011111, 0101111, 0011011, eight samples at code 0, then codes 1, 2 and 1 and six more samples at code 0. Both forms gave the expected code and los after every falling edge, with no failure.

| Form | Corners run | ngspice CPU time for 2 us at typical |
|---|---|---|
| kit cells | typical, slow_cold | 281 s |
| RTL through d_cosim | typical, slow_cold, fast_hot | 2.6 s |

CPU time is the user time of ngspice on the typical run deck that `signoff sim` wrote, model loading included. The cell form costs about 2.8 ms for each of its 100,000 time points, so it belongs in short segments only.

## Logic bench, reset test and flow

The self-checking bench `tb/quosam_logic_tb.sv` drives the logic's RTL, the one that the model instantiates, against a behavioural reference written from the rules of the code and the flag. It covers every clean code up and down, all 42 single-bubble words, the flag at the seventh and eighth samples at code 0, release at code 2 and not at code 1, range changes while the flag counts, resets between edges and during the count, and a fixed-seed stream of 4000 samples with single bubbles and resets. A bubble next to the edge of the ones reads the code between its two neighbours, which any three-input vote does. `tb/quosam_logic_reset_tb.sv` starts from unknown and random inputs in Icarus and counts unknown outputs after reset. `scripts/logic_bench.py` runs either one and fails where the summary line is missing or garbled.

`scripts/flow.py` runs the kit's stock OpenROAD flow on quosam_logic for sky130hd (`flow/quosam_logic/`) with the slow and fast Liberty corners, then times the routed design at each corner alone with its SPEF and a 5 % derate, and counts routing, KLayout DRC, antenna and placement violations. In a scratch run it gave no violation, 39.86 ns of setup slack at the slow corner and 0.23 ns of hold slack at the fast corner, in about 1.6 CPU minutes. Both parasitic corners use the flow's one nominal SPEF.
