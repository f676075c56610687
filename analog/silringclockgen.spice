* ==========================================================================================
* silringclockgen.spice    Analog top of the ring oscillator macro
* ==========================================================================================
* The leaf blocks are included here so that a hand run needs only this file; signoff replaces
* the listed ones with its own copies.
.include ring_core.spice
.include dcell.spice
.include header.spice
.include footer.spice
.include nand_en.spice
.include codein.spice
.include codeinv.spice
.include clkbuf.spice
.include enlatch.spice
.include tspc_div2.spice
.include outdrv.spice

.subckt silringclockgen EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CLK_OUT CKDIV VDD VSS

* ---- ring ---------------------------------------------------------------------------------
XCORE  ENL CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TAP VDD VSS  ring_core

* ---- clock path ---------------------------------------------------------------------------
XBUF   TAP CK VDD VSS                 clkbuf
* EN is taken once: ENL runs the ring and the code gates, resets the divider and gates the outputs
XENL   EN Q CK ENL VDD VSS            enlatch
XDIV   CK ENL Q VDD VSS               tspc_div2
XOUT   Q ENL CLK_OUT CKDIV VDD VSS    outdrv

* ---- estimated wire loads -----------------------------------------------------------------
* Estimates until the clock path is drawn, at about 0.2 fF a um of Metal1-Metal2.
* TAP from the core's edge to clkbuf, about 10 um
CWTAP  TAP  VSS  2f
* CK to the divider's six clock gates and the latch, about 15 um
CWCK   CK   VSS  3f
* Q to outdrv and the latch, about 15 um
CWQ    Q    VSS  3f
* ENL along the core to nand_en and codein, and to the divider and outdrv, about 50 um
CWENL  ENL  VSS  10f
.ends silringclockgen
