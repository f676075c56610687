* ==========================================================================================
* stage_chain.spice    Open stage chain for the model's delay tables
* ==========================================================================================
* Drawn by layout/ring_core.py from the ring core's own cells. Each ring position appears once as
* the stage under test, between the stage that drives it in the ring and the stage it drives:
* input S, the stage's input A, its output Y, the load's output Z. Its wire loads come from the
* extracted layout, so this schematic holds devices only.
.subckt stage_chain EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ SN AN YN ZN S1 A1 Y1 Z1 S2 A2 Y2 Z2 S3 A3 Y3 Z3 S4 A4 Y4 Z4 VDD VSS

* ---- NAND, driven by a dcell, loaded by a dcell -------------------------------------------
XDRVN  SN  AN  D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 VDD VSS dcell
XDUTN  AN  EN  D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 YN VDD VSS nand_en
XLDN   YN  ZN  D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 VDD VSS dcell

* ---- dcell1, driven by the NAND ---------------------------------------------------------
XDRV1  S1  EN  D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 A1 VDD VSS nand_en
XDUT1  A1  Y1  D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 VDD VSS dcell
XLD1   Y1  Z1  D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 VDD VSS dcell

* ---- dcell2 -------------------------------------------------------------------------------
XDRV2  S2  A2  D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 VDD VSS dcell
XDUT2  A2  Y2  D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 VDD VSS dcell
XLD2   Y2  Z2  D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 VDD VSS dcell

* ---- dcell3 -------------------------------------------------------------------------------
XDRV3  S3  A3  D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 VDD VSS dcell
XDUT3  A3  Y3  D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 VDD VSS dcell
XLD3   Y3  Z3  D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 VDD VSS dcell

* ---- dcell4, the tap: loaded by the NAND, and by clkbuf outside the chain -----------------
XDRV4  S4  A4  D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 VDD VSS dcell
XDUT4  A4  Y4  D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 VDD VSS dcell
XLD4   Y4  EN  D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 Z4 VDD VSS nand_en

* ---- code buffers --------------------------------------------------------------------------
XCI   CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 EN D0 D1 D2 D3 D4 D5 VDD VSS codein
XCV   D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 VDD VSS codeinv
.ends stage_chain
