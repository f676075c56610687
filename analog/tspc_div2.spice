* ==========================================================================================
* tspc_div2.spice    TSPC divide-by-two with asynchronous reset
* ==========================================================================================
* A positive-edge TSPC flop with QB fed back to D. While RB = 0 every gate-driving node is
* driven in either CK state, with no fight: RST = 1 pulls Y low, so QB = 1, X = 0 and Q = 0.
.subckt tspc_div2 CK RB Q VDD VSS

* ---- reset latch, RST = not (RB and (CK or A)) -------------------------------------------
* Set at once when RB falls, released only while CK = 1. A release at any time gave runts on
* Q in a window of about 5 ps before a CK rising edge (Y half precharged, QB stuck mid-rail).
* Static AOI, minimum devices: it drives 1 fF of gate. Its CK devices at 0.15 um, as they load CK.
XPRR  RST  RB   VDD  VDD  sg13_lv_pmos  w=0.30u  l=0.13u
XPRC  R1   CK   VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.13u
XPRA  RST  A    R1   VDD  sg13_lv_pmos  w=0.30u  l=0.13u
XNRR  RST  RB   R2   VSS  sg13_lv_nmos  w=0.30u  l=0.13u
XNRC  R2   CK   VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XNRA  R2   A    VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
* feedback A = not RST, minimum: it loads only the latch
XPA   A    RST  VDD  VDD  sg13_lv_pmos  w=0.30u  l=0.13u
XNA   A    RST  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u

* ---- stage 1, X = not QB while CK = 0 -----------------------------------------------------
* Stages 1-3 at half their first widths: each CK gate costs 0.7 uW a um at 480 MHz, and the
* halved flop still toggles with a 1.2 GHz ring at ff_cold
XP1D  X1   QB   VDD  VDD  sg13_lv_pmos  w=0.30u  l=0.13u
XP1C  X    CK   X1   VDD  sg13_lv_pmos  w=0.30u  l=0.13u
XN1D  X    QB   VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u

* ---- stage 2, precharge Y while CK = 0, evaluate while CK = 1 -----------------------------
XP2R  Y1   RST  VDD  VDD  sg13_lv_pmos  w=0.40u  l=0.13u
XP2C  Y    CK   Y1   VDD  sg13_lv_pmos  w=0.40u  l=0.13u
XN2C  Y    CK   Y2   VSS  sg13_lv_nmos  w=0.30u  l=0.13u
XN2X  Y2   X    VSS  VSS  sg13_lv_nmos  w=0.30u  l=0.13u
* reset pull-down, minimum: Y's precharge is off while RST = 1
XN2R  Y    RST  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u

* ---- stage 3, QB = not Y while CK = 1 -----------------------------------------------------
XP3Y  QB   Y    VDD  VDD  sg13_lv_pmos  w=0.30u  l=0.13u
XN3C  QB   CK   Q3   VSS  sg13_lv_nmos  w=0.30u  l=0.13u
XN3Y  Q3   Y    VSS  VSS  sg13_lv_nmos  w=0.30u  l=0.13u

* ---- output inverter ----------------------------------------------------------------------
* isolates the dynamic QB from Q's load (outdrv's predriver, the enable latch, 3 fF of wire)
XPQ   Q    QB   VDD  VDD  sg13_lv_pmos  w=0.60u  l=0.13u
XNQ   Q    QB   VSS  VSS  sg13_lv_nmos  w=0.30u  l=0.13u

* ---- estimated wire loads -----------------------------------------------------------------
* X, Y and QB, about 2 um each inside the cell: estimates until the block is drawn
CWX   X    VSS  0.3f
CWY   Y    VSS  0.3f
CWQB  QB   VSS  0.3f
.ends tspc_div2
