* ==========================================================================================
* enlatch.spice    Enable latch of the clock path
* ==========================================================================================
* EN passes to ENL only while Q is low and CK is high, the first half of Q's low phase, and is
* held otherwise. ENL then changes only while Q is low, so a stop waits for the end of a Q-high
* phase and a start begins with a whole pulse. The latch closes at the CK falling edge, half a
* ring period before the CK rising edge that sets Q: a latch that followed EN until Q rose let
* ENL fall with that CK edge, and the divider's reset cut the new Q pulse to a runt.
* While EN = 0 the ring stops with CK high and the divider holds Q low: the latch is open and
* every node is driven.
.subckt enlatch EN Q CK ENL VDD VSS

* ---- local clock phases ------------------------------------------------------------------
* minimum: each drives four gates of the latch
XPQN  QN   Q    VDD  VDD  sg13_lv_pmos  w=0.30u  l=0.13u
XNQN  QN   Q    VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XPCN  CKN  CK   VDD  VDD  sg13_lv_pmos  w=0.30u  l=0.13u
XNCN  CKN  CK   VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u

* ---- input stage, MB = not EN while Q = 0 and CK = 1 ------------------------------------
* three-high stacks at minimum size: MB loads two gates only
XPI1  PI1  EN   VDD  VDD  sg13_lv_pmos  w=0.30u  l=0.13u
XPI2  PI2  Q    PI1  VDD  sg13_lv_pmos  w=0.30u  l=0.13u
XPI3  MB   CKN  PI2  VDD  sg13_lv_pmos  w=0.30u  l=0.13u
XNI3  MB   CK   NI2  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XNI2  NI2  QN   NI1  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XNI1  NI1  EN   VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u

* ---- storage ------------------------------------------------------------------------------
* M = not MB; the keeper drives MB = not M while Q = 1 or CK = 0
XPM   M    MB   VDD  VDD  sg13_lv_pmos  w=0.30u  l=0.13u
XNM   M    MB   VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
* keeper: minimum, it is off whenever the input stage drives MB
XPK1  PK1  M    VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.13u
XPKQ  MB   QN   PK1  VDD  sg13_lv_pmos  w=0.15u  l=0.13u
XPKC  MB   CK   PK1  VDD  sg13_lv_pmos  w=0.15u  l=0.13u
XNKQ  MB   Q    NK1  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XNKC  MB   CKN  NK1  VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XNK1  NK1  M    VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u

* ---- output driver ------------------------------------------------------------------------
* ENL drives about 12 um of gate (nand_en 6.3 um, codein 3.6 um, divider, outdrv) and its
* wire, about 25 fF; the PMOS is the only wide device off while EN = 0, so it is kept at 1 um
XPO   ENL  MB   VDD  VDD  sg13_lv_pmos  w=1.00u  l=0.13u
XNO   ENL  MB   VSS  VSS  sg13_lv_nmos  w=0.50u  l=0.13u
.ends enlatch
