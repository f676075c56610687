# Design failures: the drawn ring core

**Off-grid network lengths failed the kit's LVS.** Eight header and footer lengths (0.236, 0.242, 3.837 um
and others) were trimmed finer than the kit's 5 nm drawing grid, so the drawn devices differed by up to
0.8 %, which the kit's KLayout LVS reports as a mismatch. The lengths were put on the grid in the schematic.

**VP and A carried 11 to 12.5 fF of wiring.** Each stage's drains were collected on a Metal2 track beside
the code band, 3 um from the devices, which coupled 5 fF to the neighbouring code line alone. Collecting
them on Metal2 right over the drains brought each node to 3.0 to 3.6 fF, still above the 1 fF budget.

**TAP coupled 4 to 5 fF to R1 and R3.** The three Metal3 ring tracks ran at the minimum pitch, and TAP
returns over the whole row beside them. The tracks were set 0.8 um apart, which halved the coupling.

**VP and A still carried 3.1 to 3.7 fF with the drains collected over them.** Each network's devices
stood apart in a row 14 um long, with the inverter beside it, so the Metal2 bar ran about 19 um. Each
network was drawn as one diffusion strip (the longest device outermost, the others in pairs about a
shared rail region) ending in P1's or N2's fingers, and the bar shrank to 8 um: 1.6 fF and 1.4 fF.

**P1's source and drain straps coupled 0.57 fF between VP and the ring node.** The four 2 um fingers
were contacted along their whole height, so each VP strap ran beside an OUT strap. Sources are now
contacted only near the bar and drains only near the output, which brought VP from 2.2 to 1.6 fF.

**The code lines carried 33 to 70 fF, most of it to their neighbours at the minimum pitch.** The lines
now alternate between Metal2 and Metal3 at a 0.46 um track pitch, so that lines on one metal are
0.92 um apart; D and DB lines fell to 15 to 24 fF.

**The column's code lines could not be kept apart.** Every line passes over both strips of each stage, and
the header's gates stood at nearly the same places as the footer's, so no offset of the header kept the
fourteen lines 0.46 um apart. The script now chooses the header's order and offset that leave the lines
furthest apart (0.54 um, the header 1.2 um to the left of the footer).

**The NAND's output was shorted to its VP.** With the output bar just under the PMOS, XPA's source straps,
contacted along the whole 2 um fingers, reached down onto it. XPA's sources are now contacted only in the
upper 1 um of the fingers.

**VP and A rose from 1.6 and 1.4 fF to 2.0-2.25 and 1.6 fF in the column.** Each Metal3 code line crosses
the node bars and straps of both strips in every stage (0.45 to 0.65 fF in all), and each VP bar couples
0.17 fF to the next stage's A bar across the rails. Code lines on Metal4 took 0.10 to 0.15 fF off each.

**The GDS failed the kit's DRC and LVS when the stage inverters were widened.** P1 and XPA grew to 10.56 um
and N2 and XNA to 3.96 um, but the slab's heights assumed P1 fingers of 2.0 um and N2 fingers of 1.5 um, so
the fingers ran into the input bar and the N-well edge. The heights are now derived from the finger widths.
