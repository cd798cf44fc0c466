# Detector, bias and preamplifier

## Detector

The detector and the replica are each two cascaded CMOS inverters. In the first inverter the NMOS rectifier M1 sits at the edge of turn-on, with its gate AC-coupled to the tap through Cc and held at vb through Rg. Its PMOS M2 shares the gate, is strongly on and feeds the load: RL1 in series with the NMOS diode M3, which only shifts the level. The second inverter takes d1 on both gates. Its NMOS M5 idles at the edge of turn-on over Rs2, and its PMOS M4 is a switch in series with RL2. The second stage is current-starved: a larger amplitude pulls d1 down, M5 carries less, and d2 rises toward vdd. A source follower with its body on its source moves d2 down to the preamplifier's input range and drives the R-Cd filter.

The replica is the same circuit with Cc tied to vss, drawn beside the detector so that the two can later share a common-centroid row. Only its output filter differs: 150k and 2 pF instead of 60k and 0.29 pF. The replica carries no signal, so its noise can be filtered to 0.5 MHz without slowing the chain.

We coupled the inverters in voltage, the second of the two ways that the review allows (the first inverter's idle drop tracks the second inverter's gate-source voltage through the bias). The mirror coupling was tried first and failed on mismatch (see `failures/mirror-coupling.md`). The level branch of the bias holds copies of M2, RL1, M3, M5 and Rs2 in one string from vdd to vss, so its current is (vdd - V_M2 - Vgs_M3 - Vgs_M5) / (RL1 + Rs2). A copy of that current feeds the rectifier's bias diode. The rectifier then idles at the branch current, and d1 sits where M5 carries the same current. That current rises with supply and temperature, like the first cut's idle current, and it is what cancels most of the rise of the rectified fraction at cold (DR-13).

Each chain of levels from vdd to vss holds two gate-source drops of low-Vt devices and the resistors:

| Path at zero input | typical | slow_cold |
|---|---|---|
| vdd to p1, across M2 | 4.7 mV | 5.7 mV |
| p1 to p2, across RL1 | 0.42 V | 0.29 V |
| p2 to d1, across the level diode M3 | 0.37 V | 0.43 V |
| d1, gate of M4 and M5 | 1.014 V | 0.896 V |
| s4, M5 source over Rs2 | 0.62 V | 0.45 V |
| d2 | 1.14 V | 1.14 V |
| detector output, after the follower | 0.75 V | 0.68 V |
| preamplifier sources | 0.34 V | 0.21 V |
| vb | 0.72 V | 0.72 V |

The typical column is from `runs/design/levels_typical.txt` and the slow_cold column from `runs/design/levels_slow_cold.txt`, both schematic runs of the levels bench in `benches/records.toml`. At slow_cold M4 still has 0.72 V of gate drive, which with W/L 57 keeps it a switch (`failures/second-inverter-switch.md`).

The first inverter's output must hold its whole range (DR-12). At slow_cold, d1 moves by -11.8 mV at 40 mV and by -427 mV at 400 mV, and the rectifier keeps 0.12 V from drain to source at 400 mV (same runs). The second inverter's output d2 can rise by its idle I4 RL2 before M5 runs dry, 0.47 V at slow_cold, and 400 mV uses 83 % of that. This bounds the detector's swing at the top by a bias current times a resistor.

## Chain over corners

The chain (bias, detector and preamplifier) was run as one 1 GHz staircase from 32 to 400 mV at slow_cold and at fast_hot (`runs/design/staircase_slow_cold.txt` and `runs/design/staircase_fast_hot.txt`, schematic). The crossings of the typical tap pairs are:

| Figure | slow_cold | fast_hot |
|---|---|---|
| pair 0 crossed at | 33.6 mV (-1.5 dB) | 45.0 mV (+1.0 dB) |
| pair 3 crossed at | 68.1 mV (-1.4 dB) | 89.2 mV (+1.0 dB) |
| pair 9 crossed at | 297.0 mV | 340.5 mV |
| chain slope from 285 to 359 mV | 1.00 dB/dB | 1.33 dB/dB |

Both ranges keep code 7 below 380 mV, and the slope at 318 mV is above 0.75 at both corners. The code-1 errors are inside the 2.5 dB limit and the plan's 2.0 dB target, with slow_cold nearer the edge. The tail branch's temperature law has not been reshaped for the new detector yet, so the taps move only a few tenths of a dB between corners (`runs/dr2/table.md`).

## Settling

One 200 MHz step from zero to 113 mV and back at slow_cold, with the whole front clocked and the comparators loading the preamplifier (`runs/design/node_step_slow_cold.txt`, node_step bench, schematic):

| Node | 63 % up | 95 % up | 63 % down | 95 % down |
|---|---|---|---|---|
| d1 (first inverter) | 19 ns | 369 ns | 39 ns | 374 ns |
| d2 (second inverter) | 109 ns | 424 ns | 124 ns | 439 ns |
| detector output (after R-Cd) | 164 ns | 589 ns | 189 ns | 614 ns |
| preamplifier output | 259 ns | 704 ns | 284 ns | 729 ns |

The chain reaches 63 % in under 0.3 us at slow_cold (DR-11, DR-14), but the last few percent take longer. d1 itself gets to 63 % in 19 ns and then creeps for about 0.35 us. We have not traced that tail yet; the rectified gate charge leaking through Rg (Cc Rg is 0.14 us, see `failures/gate-charge-tail.md`) is one candidate. The preamplifier's pole is its 75k load against the seven comparators' gates.

## Bias

The level branch carries about 2 uA at typical and sets both the rectifiers' idle current and d1. A copy of its current, through an LVT PMOS mirror, feeds the rectifier copy M7 with its Rs copy, which gives vb behind a 2 pF MIM. The tail branch is a follower that puts one diode drop of a two-diode stack across RB (470k), mirrored into the ntail unit. Its current falls with temperature (1.22, 1.13 and 1.04 uA at -40, 27 and 85 C, `runs/dr2/table.md`), while the level current rises.

The ntail line carries about 20 pF of tail gates, and vb the two coupling capacitors through Rg. Each has a start-up device that charges it from vdd until a low-Vt sensing device passes its threshold and turns it off. After a 1 us supply ramp from zero, ntail reached 0.70 V (it settles at 0.73 V) 4.8 us after the start of the ramp at typical and 3.7 us at slow_cold, and vb reached 0.69 V (0.72 V) at 3.2 and 3.7 us (design runs of the front, not kept). The whole bench holds its supply-ramp segment for 7 us.

## Preamplifier

The preamplifier is an NMOS pair with its bodies on their sources, two tails of eight ntail units each and Rdeg between the sources, loaded by 75k to vdd. Its gain is 2 RL / (Rdeg + 2/gm), near 2.2, and its steering limit 2 It RL about 1.4 V at typical. The gain is the most the input window allows at slow_cold: the detector output idles at 0.68 V there and rises with the signal, so the input device that takes the current has its gate rising while its drain falls (`failures/preamp-window.md`). A mismatch between the tails appears at the input as dI Rdeg/2, so the tails are W/L 96/12 over 760 um2 resistors.

## Mismatch

The offsets bench at typical and 27 C, 30 fixed-seed samples, gives a code-1 sigma of 0.99 dB, with shares of 0.79 dB for the detector and replica, 0.30 dB for the preamplifier, 0.23 dB for the ladder and 0.30 dB for the comparator with its 48 um2 inputs (`runs/attempts/code1_h_sigma.md`, attempt 3, schematic). The ladder's share comes from the tail branch's PMOS mirror, which sets the ladder current against the preamplifier's degeneration; a larger mirror removed it but raised the detector's and preamplifier's shares by as much, because the same ntail line feeds the followers' sinks and the preamplifier's tails. The detector's share is not mostly the rectifier. The detector_offsets records bench draws each of the 30 samples, then simulates the mismatch of one group of devices at a time with the rest of the circuit nominal, and splits the variance of det_out - rep_out at zero input:

| Group | sigma at det_out | share of the variance |
|---|---|---|
| rectifier pair (M1, M1r) | 1.05 mV | 42 % |
| rest of the first stage (M2, M3, Rs, RL1, Rg) | 0.63 mV | 15 % |
| second stage (M4, M5, RL2, Rs2) | 0.75 mV | 21 % |
| follower and R-Cd (M6, M7, R6, R7) | 0.65 mV | 16 % |
| all of it | 1.62 mV | |

These come from `runs/design/detector_offsets_baseline.txt` (schematic, typical). The bias adds nothing that can be seen, because both sides take the same vb and ntail, and the groups add up to the whole offset within 0.02 mV sigma. The extracted core gave a similar split (rectifier pair about 41 %, rest of the first stage 11 %, second stage 32 %, follower and R-Cd 16 %, 1.40 mV at det_out). About 58 % of the variance is therefore added after the rectifier.
