# Design failures: the drawn ring core

**Off-grid network lengths failed the kit's LVS.** Eight header and footer lengths (0.236, 0.242, 3.837 um
and others) were trimmed finer than the kit's 5 nm drawing grid, so the drawn devices differed by up to
0.8 %, which the kit's KLayout LVS reports as a mismatch. The lengths were put on the grid in the schematic.

**VP and A carried 11 to 12.5 fF of wiring.** Each stage's drains were collected on a Metal2 track beside
the code band, 3 um from the devices, which coupled 5 fF to the neighbouring code line alone. Collecting
them on Metal2 right over the drains brought each node to 3.0 to 3.6 fF, still above the 1 fF budget.

**TAP coupled 4 to 5 fF to R1 and R3.** The three Metal3 ring tracks ran at the minimum pitch, and TAP
returns over the whole row beside them. The tracks were set 0.8 um apart, which halved the coupling.
