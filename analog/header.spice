* ==========================================================================================
* header.spice    Binary-weighted PMOS header of a ring stage
* ==========================================================================================
* Each weight is one device at or near minimum width, its conductance set by L from sizing/gon.csv
* (tt, g_on*L/W at |VGS| = VDD), so that little channel charge sits on VP. Bits 3-5 are scaled in W
* and L together so that the 4 nm width error and Pelgrom mismatch keep the carries positive.
* Lengths are on the kit's 5 nm drawing grid: the layout draws them as written.
.subckt header VP DB0 DB1 DB2 DB3 DB4 DB5 D0 VDD VSS

* ---- always-on ---------------------------------------------------------------------------
* K = 26 LSB, 2 % weaker than at tt: the capacitors below raise f(0) at ff_cold by 1 %
XPH_ON  VP  VSS  VDD  VDD  sg13_lv_pmos  w=0.6u   l=0.24u

* ---- binary switches ---------------------------------------------------------------------
* All switches and the capacitor about 2 % shorter than their trims (bit 3 1.25 %, so that 7->8 does
* not grow), with the always-on device kept: f63 rises more than f0, which centres the range between
* the coverage limits on the drawn core (f63 at ss_hot was 1 % inside its limit under mismatch).
* 1 LSB: L trimmed in the ring at ff_cold and fs 1.32 V 0 C, its channel charge balanced by XPD0
XPH0    VP  DB0  VDD  VDD  sg13_lv_pmos  w=0.15u  l=2.225u
* 2 LSB: gon.csv, trimmed in the ring at tt
XPH1    VP  DB1  VDD  VDD  sg13_lv_pmos  w=0.15u  l=1.095u
* 4 LSB: gon.csv, trimmed in the ring at tt
XPH2    VP  DB2  VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.495u
* 8 LSB: 2x width for 1.3 % width error; 0.4 LSB light so 7->8 stays under 3.8 % at sf 1.08 V 85 C
XPH3    VP  DB3  VDD  VDD  sg13_lv_pmos  w=0.3u   l=0.395u
* 16 LSB: L ~0.3 um tracks the long low bits over corners; 3 % light, as bit 3
XPH4    VP  DB4  VDD  VDD  sg13_lv_pmos  w=0.6u   l=0.325u
* 32 LSB: area 4x the first cut halves Pelgrom and length error; 2 % light, as bit 3
XPH5    VP  DB5  VDD  VDD  sg13_lv_pmos  w=1.2u   l=0.285u

* ---- charge balance of bit 0 -------------------------------------------------------------
* A gate capacitor on VP, inverted while bit 0 is off, so that VP carries the same channel charge
* with bit 0 on or off. Without it the long bit 0 gave VP a reservoir only while on, and weighed
* its share at code 0 but up to 1.7 times it at high codes, where the carries fell to 0.2 %.
XPD0    VP  D0   VP   VDD  sg13_lv_pmos  w=0.15u  l=0.56u
.ends header
