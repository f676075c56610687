* silringclockgen: the analog top of the digitally controlled ring oscillator macro.
* Ports: EN CODE0..CODE5 CLK_OUT CKDIV VDD VSS. The test-mode counter (rtl/tm_counter.sv) sits beside this
* subcircuit in the benches, on CKDIV. Inner nets that the benches probe: TAP (ring tap), CK (buffered), Q (ring/2).
* The leaf blocks are included here so that a hand run needs only this file; signoff replaces the listed ones.
.include ring_core.spice
.include dcell.spice
.include header.spice
.include footer.spice
.include nand_en.spice
.include codein.spice
.include codeinv.spice
.include clkbuf.spice
.include tspc_div2.spice
.include outdrv.spice

.subckt silringclockgen EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CLK_OUT CKDIV VDD VSS
* ring: NAND enable and four dcells; code buffers inside (R1)
XCORE EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TAP VDD VSS ring_core
* level-restoring buffer: the ring tap's soft edges to a sharp CK
XBUF TAP CK VDD VSS clkbuf
* divide by two; RB = EN resets every internal node while disabled (R12)
XDIV CK EN Q VDD VSS tspc_div2
* pad driver and counter clock; wide devices gated by EN (R6)
XOUT Q EN CLK_OUT CKDIV VDD VSS outdrv
.ends silringclockgen
