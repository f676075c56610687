* ==========================================================================================
* footer.spice    Binary-weighted NMOS footer of a ring stage
* ==========================================================================================
* The same weights as the header, from the NMOS column of sizing/gon.csv: one device a weight,
* at or near minimum width, so that little channel charge sits on A.
* Lengths are on the kit's 5 nm drawing grid: the layout draws them as written.
.subckt footer A D0 D1 D2 D3 D4 D5 DB0 VDD VSS

* ---- always-on ---------------------------------------------------------------------------
* K = 26 LSB: sets f(0) and the first step; 2 % shorter than its trim, as the switches below
XNF_ON  A   VDD  VSS  VSS  sg13_lv_nmos  w=0.6u   l=0.24u

* ---- binary switches ---------------------------------------------------------------------
* All devices about 2 % shorter than their trims, as the header's switches, to centre the range
* 1 LSB: L trimmed in the ring at ff_cold and fs 1.32 V 0 C, its channel charge balanced by XND0
XNF0    A   D0   VSS  VSS  sg13_lv_nmos  w=0.15u  l=2.225u
* 2 LSB: gon.csv, trimmed in the ring at tt
XNF1    A   D1   VSS  VSS  sg13_lv_nmos  w=0.15u  l=1.08u
* 4 LSB: gon.csv, trimmed in the ring at tt
XNF2    A   D2   VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.48u
* 8 LSB: half of bit 4's width at a similar L; 0.15 um was the worst carry error; light as the header's
XNF3    A   D3   VSS  VSS  sg13_lv_nmos  w=0.3u   l=0.55u
* 16 LSB: gon.csv, trimmed in the ring; light as the header's
XNF4    A   D4   VSS  VSS  sg13_lv_nmos  w=0.6u   l=0.71u
* 32 LSB: gon.csv, trimmed in the ring; light as the header's
XNF5    A   D5   VSS  VSS  sg13_lv_nmos  w=1.2u   l=0.73u

* ---- charge balance of bit 0 -------------------------------------------------------------
* A gate capacitor on A, inverted while bit 0 is off, as XPD0 in the header
XND0    A   DB0  A    VSS  sg13_lv_nmos  w=0.15u  l=0.56u
.ends footer
