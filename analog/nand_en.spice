* ==========================================================================================
* nand_en.spice    NAND2 that closes the ring with the enable
* ==========================================================================================
.subckt nand_en A EN D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 Y VDD VSS

* ---- NAND --------------------------------------------------------------------------------
* ring pull-up, as dcell P1
XPA   Y    A    VP   VDD  sg13_lv_pmos  w=10.4u   l=0.13u
* holds Y at VP, high through the always-on header, while EN = 0
XPE   Y    EN   VP   VDD  sg13_lv_pmos  w=0.3u   l=0.13u
* ring pull-down, as dcell N2
XNA   Y    A    NM   VSS  sg13_lv_nmos  w=3.9u    l=0.13u
* 1.5x N2, kept at the first cut's 6 um: the stack costs about one N2 and a half
XNE   NM   EN   AF   VSS  sg13_lv_nmos  w=6.0u   l=0.13u

* ---- networks ----------------------------------------------------------------------------
* The same networks as dcell, so that all five stages are starved alike.
XHDR  VP  DB0 DB1 DB2 DB3 DB4 DB5  D0   VDD VSS  header
XFTR  AF  D0  D1  D2  D3  D4  D5   DB0  VDD VSS  footer
.ends nand_en
