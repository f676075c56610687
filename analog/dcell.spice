* ==========================================================================================
* dcell.spice    Starved XNOR delay stage of the ring
* ==========================================================================================
.subckt dcell IN OUT D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 VDD VSS

* ---- inverter ----------------------------------------------------------------------------
* 10.4 um, 1.3x the first cut: more node charge than wire, a lower fixed share F; gate is node cap
XP1   OUT  IN   VP   VDD  sg13_lv_pmos  w=10.4u   l=0.13u
* P1 / 2.67: NMOS drives ~2.5x the PMOS per um at L = 0.13 um (gon.csv)
XN2   OUT  IN   A    VSS  sg13_lv_nmos  w=3.9u    l=0.13u
* grounded XNOR input, never conducts
XN1   OUT  VSS  IN   VSS  sg13_lv_nmos  w=0.15u  l=0.13u

* ---- networks ----------------------------------------------------------------------------
XHDR  VP  DB0 DB1 DB2 DB3 DB4 DB5  D0   VDD VSS  header
XFTR  A   D0  D1  D2  D3  D4  D5   DB0  VDD VSS  footer
.ends dcell
