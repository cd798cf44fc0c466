# Layout of the detector, bias and preamplifier

The detector with its replica, the bias and the preamplifier are drawn by short Magic Tcl scripts in `layout/`, one a block. The pictures here are generated from the GDS by `make layout-png` (`scripts/layout_png.py`). Each script places the kit's device generators (transistors, res_high_po segments and MIM capacitors) and wires them by hand with boxes and vias, then writes `build/layout/CELL.gds`. `make layout` runs them, and each exits non-zero and leaves no GDS when a generator refuses or changes a value. The ladder, the comparators and the logic are not drawn, and they are simulated from their schematics with estimated wire loads.

Each drawn block has its own configuration in `signoff/` (kind analog) with DRC in KLayout and Magic, LVS by Magic and Netgen, a capacitance-only extraction and one row on the block alone. The whole-circuit configuration simulates the three extracted netlists in every bench. The nets that join drawn blocks (tap, vb, det_out, rep_out) carry no estimated wire load any more; the estimates stay on ntail, the preamplifier outputs, the ladder taps and the clock, which reach undrawn blocks.

## Detector and replica

![quosam_det](layout_quosam_det.png)

The detector sits on the left half and the replica mirrors it on the right, so that every matched pair shares one axis.

- M1, the rectifier, is one row of four 12-finger groups, B A A B, with the detector's groups inside to keep g short. Each group has a dummy finger at both ends. Its gates share one poly comb with one contact, and the substrate tap is a bar below the row, both to keep g light.
- M2 is one diffusion between the two coupling capacitors, drains p1 / A B B A / p1, with a dummy at each end.
- M3, M4 and M5 are interleaved A B B A, M4 as A A B B B B A A between vdd dummies. M3, M5 and M6 have their bodies on their sources, so they sit in three rows of isolated p-well pockets (d1, s4, fs and their twins) inside one deep n-well, pockets interleaved A B B A with dummy fingers at both ends of each.
- M7, the follower sinks, is D A B B A D with whole dummy devices at the ends.
- Cc and Rg of both halves sit above the M1 row, mirrored about the axis. The tap is Cc's top plate on met4, so the bottom plate's parasitic (about 15 fF) lands on g.
- Rs, RL1, RL2, Rs2 and the sink resistors are mirrored banks of straight segments, and the output filters, which differ, sit outermost. The collecting MIMs on s1 and d1 sit over the banks with their bottom plates on vss.
- M3's p-well junction to the deep n-well puts about 150 fF from d1 to vdd. The MIM on d1 is therefore 7 um square, down from 11, so that d1 keeps the schematic's speed (`failures/d1-pocket.md`).

Cc was 32 um square in the first drawing, which gave 252 fF of input capacitance at slow_cold against the 250 fF row. About 31 fF came from the layout, two thirds of it Cc's bottom plate on g. Cc is now 28 um square in the schematic and the layout. The gate keeps 0.88 of the tap's amplitude instead of 0.92, which moves every threshold up by about 0.26 dB (`failures/cin-plate.md`).

## Bias

![quosam_bias](layout_quosam_bias.png)

- R2 and R3, the level branch and its copy, are interleaved segment by segment, 12 each, with a shorted dummy at each end. R1, R4, R5, R6 and R7 sit beside them in the same array.
- R10, the 2.15 Mohm filter of vb, is 20 segments of 107.5 um in series to the right of R7. C1 on vb (70 um square) lies over R5 to R7 and R10, with its bottom plate on vss, and C2 on ntail and C3 on run are stacked beside it.
- M2, M3 and M4 have their bodies on y, s4 and s4m, three isolated p-wells in one deep n-well. M3 and M4 are side by side and mirrored above R2 and R3, with a dummy finger at each end.
- The PMOS mirrors M5/M6 and M11/M12 are each one common-centroid row, A A B B B B A A, with a dummy at each end. The start-signal PMOS (M26, M20, M21, M24) share that row's n-well, and its NMOS (M22, M23, M25) end the NMOS row.
- M27 sits in the NMOS row at the top of the vb riser, so that the start line runs above the row and vb below it. vb's wiring is about 47 um from R10 to C1's plate and the gates of M15 and M16.

## Preamplifier

![quosam_preamp](layout_quosam_preamp.png)

- The input pair is four isolated p-well pockets, A B B A, in one deep n-well, each pocket ten fingers of W = 10 um between two dummy fingers on its source.
- R1 and R2 alternate in one array of 1.41 um strips, mirrored about the centre, with R3's eight segments in the middle and a dummy strip at each end.
- The tails are a cross quad over two rows, and R4 and R5 alternate A B B A A B B A between dummies.
- R6 and R7 sit at the two outer edges. C1 and C2, 30 um square, fill the upper corners beside the load array, mirrored about the centre, with their bottom plates on the vss straps from the load rings.

Each segment of a split res_high_po carries its own contact heads in the kit's model, so a drawn resistor simulates 2.5 to 3.5 % above the single device of the schematic. Ratios hold, so the preamplifier's gain moves by -0.15 %, but its output common mode falls by about 9 mV at typical.

## Simulating the drawn blocks

Magic extracts every finger as a transistor and every resistor segment as a res_high_po, so the three drawn blocks hold 331 transistors against 37 in their schematics, and a transient of the chain runs about 11 times slower. The block configurations simulate Magic's netlist as it is. The whole-circuit configuration and the records simulate `build/reduced/CELL.spice`, which `make` writes from Magic's netlist with `quosam/reduce.py`:

- fingers that share model, length, gate, body and diffusion nets become one device with the summed width, junction areas and perimeters, and nf the number of fingers. Dummies with all four terminals on one net are dropped;
- segments of one res_high_po in series become one device of the summed length. The inner contact heads are then left out, as in the schematic, which makes a split resistor about 2 % lower than drawn. The ratios that set the gains hold;
- couplings under 1 fF go to vss at both ends, and parallel capacitors are summed. Every net keeps its capacitance.

signoff checks that each reduced netlist matches its schematic. At typical and 40 mV, a 0.4 us run of the levels deck gave a chain output of 16.14 mV with Magic's netlists and 16.06 mV with the reduced ones, about 0.02 dB at the threshold, in 1.9 s instead of 17.2 s (runs not kept). The input capacitance reads 1.6 fF higher with the reduced netlists, because grounded couplings count at both ends.
