* ==========================================================================================
* ring_core.spice    Drawn ring core: NAND, four stages, code buffers
* ==========================================================================================
* Drawn by layout/ring_core.py. Its wire loads come from the extracted layout, so this schematic
* holds devices only. Ring nodes R0-R3 and TAP are labelled in the layout.
.subckt ring_core EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TAP VDD VSS

* ---- ring --------------------------------------------------------------------------------
XNAND TAP EN D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 R0 VDD VSS nand_en
XD1   R0  R1  D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 VDD VSS dcell
XD2   R1  R2  D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 VDD VSS dcell
XD3   R2  R3  D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 VDD VSS dcell
XD4   R3  TAP D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 VDD VSS dcell

* ---- code buffers ------------------------------------------------------------------------
XCI   CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 EN D0 D1 D2 D3 D4 D5 VDD VSS codein
XCV   D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 VDD VSS codeinv
.ends ring_core
