# Layout of the detector, bias and preamplifier

The detector with its replica, the bias and the preamplifier are drawn by short Magic Tcl scripts in `layout/`, one a block. The pictures here are generated from the GDS by `make layout-png` (`scripts/layout_png.py`). Each script places the kit's device generators (transistors, res_high_po segments and MIM capacitors) and wires them by hand with boxes and vias, then writes `build/layout/CELL.gds`. `make layout` runs them, and each exits non-zero and leaves no GDS when a generator refuses or changes a value. The ladder, the comparators and the logic are not drawn, and they are simulated from their schematics with estimated wire loads.

Each drawn block has its own configuration in `signoff/` (kind analog) with DRC in KLayout and Magic, LVS by Magic and Netgen, a capacitance-only extraction and one row on the block alone. The whole-circuit configuration simulates the three extracted netlists in every bench. The nets that join drawn blocks (tap, vb, det_out, rep_out) carry no estimated wire load any more; the estimates stay on ntail, the preamplifier outputs, the ladder taps and the clock, which reach undrawn blocks.

## Detector and replica

![quosam_det](layout_quosam_det.png)

The detector sits on the left half and the replica mirrors it on the right, so that every matched pair shares one axis. The replica's first stage is twice the detector's, so its pairs are interleaved 1 to 2 with both centroids on the axis.

- C1 and C1r (27.4 um) sit at the top with R1 and R1r beside them, and C2 and C2r (45 um) take the two top corners. The tap is C1's top plate on met4, so the bottom plate's parasitic lands on g. C1r's top plate reaches vss past the end of the M1 row.
- M2 and M2r lie in one diffusion between the coupling capacitors, a dummy on p1, M2, the two fingers of M2r sharing their drain, and a dummy on vdd, all 4 um wide like M2's copy in the bias. M2's single drain can share no strip with M2r, so their centroids are 0.96 um apart.
- M1 and M1r are one row of six 14-finger groups, B B A A B B, with the detector's groups inside to keep g short and a dummy finger at both ends of every group. Each group's gates share one poly comb, and the substrate tap is a bar below the row.
- M4 and M4r are pairs of fingers sharing a drain, A B A A A B A, between vdd dummies.
- M3, M5 and M6 have their bodies on their sources, so they sit in six rows of isolated p-well pockets inside one deep n-well, each pocket with a dummy finger at both ends. M3 and M3r are B A B twice, M5 and M5r A B A twice, and M6 and M6r a cross quad.
- M7, the follower sinks, is D A B B A D with whole dummy devices at the ends, and M8r ends that row.
- The resistor banks lie below, with Rs, RL1 and their replica copies in one array mirrored about the axis (R3r, R2r, half of R3, R2, half of R3, R2r2, R3r2). RL2, Rs2, the sinks and the output filters sit outward on each side. R4 and R5 (3.525 um wide) come from the 2.85 um generator with its width limits moved. C3, C4 and the replica's filter MIMs sit over the banks.

Magic reports the met4 top plate of each MIM over its met3 bottom plate as a coupling beside the MIM device, 66 fF from tap to g on C1, and the MIMs on rep_out and on the preamplifier's outputs carry the same term. The tap has 2.7 fF to vss and g 22 fF. M3's p-well junctions to the deep n-well put 170 fF from d1 to vdd and 306 fF from d1r to vdd, because M3r has twice the pockets. C3 and C3r stay at 7 um square (`failures/d1-pocket.md`).

## Bias

![quosam_bias](layout_quosam_bias.png)

- R2 and R3, the level branch and its copy, are interleaved segment by segment, 12 each, with a shorted dummy at each end. R1, R4, R5, R6 and R7 sit beside them in the same array.
- R10, the 2.15 Mohm filter of vb, is 20 segments of 107.5 um in series to the right of R7. C1 on vb (70 um square) lies over R5 to R7 and R10, with its bottom plate on vss, and C2 on ntail and C3 on run are stacked beside it.
- M2, M3 and M4 have their bodies on y, s4 and s4m, three isolated p-wells in one deep n-well. M3 and M4 are side by side and mirrored above R2 and R3, with a dummy finger at each end. M2 is one row of 16 fingers of 10 um, the finger of the detector's M3 that it copies, between dummies and centred over M3 and M4.
- The PMOS mirrors keep the schematic's finger widths. M5/M6 is D A B D with one 8 um finger each, and M11/M12 is D B A A B D with 4 um fingers, M11 in the middle so that the dummies sit on ntail rather than pb. The start-signal PMOS (M26, M20, M21, M24) share that row's n-well, and its NMOS (M22, M23, M25) end the NMOS row.
- M27 sits in the NMOS row at the top of the vb riser, so that the start line runs above the row and vb below it. vb's wiring is about 47 um from R10 to C1's plate and the gates of M15 and M16.

## Preamplifier

![quosam_preamp](layout_quosam_preamp.png)

- The input pair is four isolated p-well pockets, A B B A, in one deep n-well, each pocket ten fingers of W = 10 um between two dummy fingers on its source.
- R1 and R2 alternate in one array of 1.41 um strips, mirrored about the centre, with R3's eight segments in the middle and a dummy strip at each end.
- The tails are a cross quad over two rows, and R4 and R5 alternate A B B A A B B A between dummies.
- R6 and R7 sit at the two outer edges. C1 and C2, 30 um square, fill the upper corners beside the load array, mirrored about the centre, with their bottom plates on the vss straps from the load rings.

Each segment of a split res_high_po carries its own contact heads in the kit's model, so a drawn resistor simulates 2.5 to 3.5 % above the single device of the schematic. Ratios hold, so the preamplifier's gain moves by -0.15 %, but its output common mode falls by about 9 mV at typical.

## Simulating the drawn blocks

Magic extracts every finger as a transistor and every resistor segment as a res_high_po, so the three drawn blocks hold 439 transistors against 46 in their schematics. On the earlier drawing a transient of the chain ran about 11 times slower on Magic's netlists than on the schematics. The block configurations simulate Magic's netlist as it is. The whole-circuit configuration and the records simulate `build/reduced/CELL.spice`, which `make` writes from Magic's netlist with `quosam/reduce.py`:

- fingers that share model, length, gate, body and diffusion nets become one device with the summed width, junction areas and perimeters, and nf the number of fingers. Dummies with all their terminals on one net are dropped. Dummy fingers whose gate and diffusions share a net but whose body is another stay, and add their junctions to that net;
- segments of one res_high_po in series become one device of the summed length. The inner contact heads are then left out, as in the schematic, which makes a split resistor about 2 % lower than drawn. The ratios that set the gains hold;
- couplings under 1 fF go to vss at both ends, and parallel capacitors are summed. Every net keeps its capacitance;
- each device takes the name of the schematic device with the same model, length and nets, and res_high_po segments drawn by the width-named generators become the generic device with that width. The benches' probes (mismatch groups, per-device noise, branch currents) then reach the drawn blocks by their schematic names, and the step fails when a schematic device is left without a match.

signoff checks that each reduced netlist matches its schematic. On the earlier drawing, at typical and 40 mV, a 0.4 us run of the levels deck gave a chain output of 16.14 mV with Magic's netlists and 16.06 mV with the reduced ones, about 0.02 dB at the threshold, in 1.9 s instead of 17.2 s (runs not kept). The input capacitance reads 1.6 fF higher with the reduced netlists, because grounded couplings count at both ends.
