* ==========================================================================================
* clkbuf.spice    Level-restoring buffer from the ring tap
* ==========================================================================================
* Two inversions, so CK follows TAP and stays high while the stopped ring holds TAP high.
.subckt clkbuf TAP CK VDD VSS

* ---- first stage --------------------------------------------------------------------------
* near minimum, it loads a ring node: 0.89 fF at tt, 0.94 fF at ff (charge over swing);
* PMOS twice the NMOS for a mid-rail threshold on the tap's soft swing
XP1   CKB  TAP  VDD  VDD  sg13_lv_pmos  w=0.30u  l=0.13u
XN1   CKB  TAP  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u

* ---- second stage -------------------------------------------------------------------------
* fan-out about 3; CK edges 53 ps at tt, 81 ps at ss_hot (10-90 %)
XP2   CK   CKB  VDD  VDD  sg13_lv_pmos  w=0.90u  l=0.13u
XN2   CK   CKB  VSS  VSS  sg13_lv_nmos  w=0.45u  l=0.13u

* ---- estimated wire loads -----------------------------------------------------------------
* CKB between the two stages, about 3 um: an estimate until the block is drawn
CWCKB CKB  VSS  0.5f
.ends clkbuf
