* harness: the macro as the benches run it. Supply from {vdd}; the loads of the specification ('Definitions used
* by the benches'): CLK_OUT into the pad (c2p ~39 fF) and route, 60 fF; the counter's clock pin CKDIV, 15 fF.
* CODEMON is a monitor outside the macro for scripts/freq.py: the code read back from the CODE pins while EN is
* high, -1 while it is low. Each deck drives EN and CODE0..CODE5 itself.
.include ../analog/silringclockgen.spice
VDD VDD 0 {vdd}
XDUT EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CLK_OUT CKDIV VDD 0 silringclockgen
CPAD CLK_OUT 0 60f
CCKDIV CKDIV 0 15f
BMON CODEMON 0 V = v(EN) > vdd/2 ? (v(CODE0) > vdd/2) + 2*(v(CODE1) > vdd/2) + 4*(v(CODE2) > vdd/2)
+ + 8*(v(CODE3) > vdd/2) + 16*(v(CODE4) > vdd/2) + 32*(v(CODE5) > vdd/2) : -1
