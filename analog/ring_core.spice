* ==========================================================================================
* ring_core.spice    Five-stage starved ring with its code buffers
* ==========================================================================================
.subckt ring_core EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TAP VDD VSS

* ---- ring --------------------------------------------------------------------------------
XNAND  TAP EN  D0 D1 D2 D3 D4 D5  DB0 DB1 DB2 DB3 DB4 DB5  R0  VDD VSS  nand_en
XD1    R0  R1  D0 D1 D2 D3 D4 D5  DB0 DB1 DB2 DB3 DB4 DB5  VDD VSS  dcell
XD2    R1  R2  D0 D1 D2 D3 D4 D5  DB0 DB1 DB2 DB3 DB4 DB5  VDD VSS  dcell
XD3    R2  R3  D0 D1 D2 D3 D4 D5  DB0 DB1 DB2 DB3 DB4 DB5  VDD VSS  dcell
XD4    R3  TAP D0 D1 D2 D3 D4 D5  DB0 DB1 DB2 DB3 DB4 DB5  VDD VSS  dcell

* ---- code buffers ------------------------------------------------------------------------
XCI    CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 EN  D0 D1 D2 D3 D4 D5  VDD VSS  codein
XCV    D0 D1 D2 D3 D4 D5  DB0 DB1 DB2 DB3 DB4 DB5  VDD VSS  codeinv

* ---- estimated wiring --------------------------------------------------------------------
* Estimates until the core is drawn, then the extraction replaces them.
* one inter-stage wire, ~10 um
CW0    R0   VSS  2f
CW1    R1   VSS  2f
CW2    R2   VSS  2f
CW3    R3   VSS  2f
CW4    TAP  VSS  2f
* a code line along five stages, ~60 um
CWD0   D0   VSS  8f
CWDB0  DB0  VSS  8f
CWD1   D1   VSS  8f
CWDB1  DB1  VSS  8f
CWD2   D2   VSS  8f
CWDB2  DB2  VSS  8f
CWD3   D3   VSS  8f
CWDB3  DB3  VSS  8f
CWD4   D4   VSS  8f
CWDB4  DB4  VSS  8f
CWD5   D5   VSS  8f
CWDB5  DB5  VSS  8f
.ends ring_core
