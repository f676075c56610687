* dcell: one delay stage of the silringclockgen ring. Three-transistor XNOR(A, IN) whose A input is
* the footer's top node: P1 and N2 invert IN, N1 (gate at VSS) never conducts, so there is no static
* VDD-to-VSS path. The header (VDD -> VP) and footer (A -> VSS) binary networks set the rise and fall
* currents: f ~ K + code.
* Ports: IN (ring input) OUT (ring output) D[5:0] (footer gates, code AND EN) DB[5:0] (header gates,
* complement of D) VDD VSS.
.subckt dcell IN OUT D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 VDD VSS
* P1: pull-up, in series with the header. W = 8 um: with the networks shorted the ring runs at
* 3.35 GHz (fixed delay 0.30 ns a period, F = 26 % at code 63, tt); P1 and N2 gates are the ring's
* node capacitance (~25 fF with drains, cgate.csv), no separate node capacitor (ring ~0.28 uW/MHz)
XP1 OUT IN VP VDD sg13_lv_pmos w=8.0u l=0.13u
* N2: pull-down, in series with the footer; 3 um: nmos drives ~2.5x pmos per um at L = 0.13 (gon.csv)
XN2 OUT IN A VSS sg13_lv_nmos w=3.0u l=0.13u
* N1: the XNOR's third device with its gate grounded: it never conducts; minimum size
XN1 OUT VSS IN VSS sg13_lv_nmos w=0.15u l=0.13u
* Header: PMOS from VDD to VP. Always-on device plus six binary switches on DB[k]; each weight one
* device at (near) minimum width, its conductance set by L from sizing/gon.csv (tt, g_on*L/W
* at |VGS| = VDD), weights 1:2:4:8:16:32 LSB, always-on = K = 26 LSB. Bits 3-5 (both networks) are
* scaled in W and L together (area 4-5x the first cut) so that width error (4 nm), length error (2 nm)
* and Pelgrom mismatch keep the 15->16 and 31->32 carries positive under mismatch (R11, issue 4: carry
* sigma at tt 0.56 % -> 0.28 %); the header's upper bits sit at L ~0.3 um, between the short first cut
* (heavy at ff, light at ss) and L ~0.5 um (light at ff, heavy at ss), so the carries track the long
* low-order bits over the corners.
* always-on: K = 26 LSB (gon.csv tt, W = 0.6 um); sets f(0) and the first step (3.7 % at tt)
XPH_ON VP VSS VDD VDD sg13_lv_pmos w=0.6u l=0.236u
* bit 0 (1 LSB): gon.csv tt, W = 0.15 um: L for 1 x the LSB
*   L then trimmed in the ring at tt for the channel charge (effective weight 1.06 LSB, iter.)
XPH0 VP DB0 VDD VDD sg13_lv_pmos w=0.15u l=3.86u
* bit 1 (2 LSB): gon.csv tt, W = 0.15 um: L for 2 x the LSB
*   L then trimmed in the ring at tt for the channel charge (effective weight 2.00 LSB, iter.)
XPH1 VP DB1 VDD VDD sg13_lv_pmos w=0.15u l=1.113u
* bit 2 (4 LSB): gon.csv tt, W = 0.15 um: L for 4 x the LSB
*   L then trimmed in the ring at tt for the channel charge (effective weight 4.00 LSB, iter.)
XPH2 VP DB2 VDD VDD sg13_lv_pmos w=0.15u l=0.503u
* bit 3 (8 LSB): W = 0.3 um (2x the first cut: width error 1.3 %), L from gon.csv, then trimmed in the
*   ring at tt: 7->8 step 2.6 %, 0.2 LSB under binary so that ss_hot stays under 4 % (3.7 %)
XPH3 VP DB3 VDD VDD sg13_lv_pmos w=0.3u l=0.391u
* bit 4 (16 LSB): W = 0.6 um (2x the first cut), L trimmed in the ring at tt: 15->16 step 2.2 %
*   (1.8 % ff_cold .. 3.7 % ss_hot, nominal)
XPH4 VP DB4 VDD VDD sg13_lv_pmos w=0.6u l=0.321u
* bit 5 (32 LSB): W = 1.2 um (2x the first cut, area 4x: Pelgrom and 2 nm length error halved), L
*   trimmed in the ring at tt: 31->32 step 2.1 % (1.9 % ff_cold .. 3.3 % ss_hot, nominal)
XPH5 VP DB5 VDD VDD sg13_lv_pmos w=1.2u l=0.285u
* Footer: NMOS from A to VSS, the same weights (gon.csv, nmos column).
* always-on: K = 26 LSB (gon.csv tt, W = 0.6 um)
XNF_ON A VDD VSS VSS sg13_lv_nmos w=0.6u l=0.242u
* bit 0 (1 LSB): gon.csv tt, W = 0.15 um: L for 1 x the LSB
*   L then trimmed in the ring at tt for the channel charge (effective weight 1.06 LSB, iter.)
XNF0 A D0 VSS VSS sg13_lv_nmos w=0.15u l=3.837u
* bit 1 (2 LSB): gon.csv tt, W = 0.15 um: L for 2 x the LSB
*   L then trimmed in the ring at tt for the channel charge (effective weight 2.00 LSB, iter.)
XNF1 A D1 VSS VSS sg13_lv_nmos w=0.15u l=1.098u
* bit 2 (4 LSB): gon.csv tt, W = 0.15 um: L for 4 x the LSB
*   L then trimmed in the ring at tt for the channel charge (effective weight 4.00 LSB, iter.)
XNF2 A D2 VSS VSS sg13_lv_nmos w=0.15u l=0.49u
* bit 3 (8 LSB): W = 0.3 um, half of bit 4's width at a similar long L (the first cut's 0.15/0.216
*   was the footer's largest carry error, ~0.37 LSB a network); L trimmed in the ring at tt (f(8))
XNF3 A D3 VSS VSS sg13_lv_nmos w=0.3u l=0.545u
* bit 4 (16 LSB): gon.csv tt, W = 0.6 um: L for 16 x the LSB
*   L then trimmed in the ring at tt for the channel charge (effective weight 16.0 LSB, iter.)
XNF4 A D4 VSS VSS sg13_lv_nmos w=0.6u l=0.705u
* bit 5 (32 LSB): gon.csv tt, W = 1.2 um: L for 32 x the LSB
*   L then trimmed in the ring at tt for the channel charge (effective weight 32.1 LSB, iter.)
XNF5 A D5 VSS VSS sg13_lv_nmos w=1.2u l=0.73u
.ends dcell
