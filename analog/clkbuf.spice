* clkbuf: level-restoring buffer from the ring tap to the divider clock.
* Two inverters (an EVEN number of inversions: CK follows TAP; CK = 1 while the stopped ring holds TAP high).
* The first stage is near minimum size because it loads one ring node (input budget <= 1 fF);
* the second stage sharpens the edge for the divider's clock pins (six gates, about 5 fF).
* Ports: TAP (ring tap, soft edges, 300 MHz - 1.4 GHz), CK (sharp clock), VDD, VSS.
.subckt clkbuf TAP CK VDD VSS
* stage 1: minimum NMOS, PMOS 2x for a mid-rail threshold on the tap's soft swing; Cin 0.89 fF tt, 0.94 fF ff (charge over swing)
XP1 CKB TAP VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XN1 CKB TAP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* stage 2: fan-out about 3 from stage 1; CK edges 53 ps tt, 81 ps ss_hot (10-90)
XP2 CK CKB VDD VDD sg13_lv_pmos w=0.90u l=0.13u
XN2 CK CKB VSS VSS sg13_lv_nmos w=0.45u l=0.13u
.ends clkbuf
