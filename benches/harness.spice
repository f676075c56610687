* ==========================================================================================
* harness.spice    The macro with its pin drivers and loads
* ==========================================================================================
* Each deck drives EN_SRC and CODE0_SRC..CODE5_SRC; the kit's sg13g2_buf_1 carries them to the pins,
* so that the pins' own loads shape their edges.
.include ../analog/silringclockgen.spice

* ---- supplies ----------------------------------------------------------------------------
VDD   VDD   0  {vdd}
* The drivers have their own supply, so that supply current and power are the macro's VDD alone.
VDRV  VDRV  0  {vdd}

* ---- macro and loads ---------------------------------------------------------------------
XDUT  EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CLK_OUT CKDIV VDD 0  silringclockgen
* pad input (c2p ~39 fF) and route
CPAD    CLK_OUT  0  60f
* the counter's clock pin
CCKDIV  CKDIV    0  15f

* ---- initial state ----------------------------------------------------------------------
* The macro starts disabled, with ENL low as EN = 0 leaves it. Without this the operating point may
* take the odd loop's other solution, every ring node at mid-rail with the enable latch holding ENL
* high, from which the ring starts only at some later numerical disturbance.
.ic v(xdut.enl)=0

* ---- pin drivers -------------------------------------------------------------------------
XDRV_EN  EN     EN_SRC     VDRV 0  sg13g2_buf_1
XDRV_C0  CODE0  CODE0_SRC  VDRV 0  sg13g2_buf_1
XDRV_C1  CODE1  CODE1_SRC  VDRV 0  sg13g2_buf_1
XDRV_C2  CODE2  CODE2_SRC  VDRV 0  sg13g2_buf_1
XDRV_C3  CODE3  CODE3_SRC  VDRV 0  sg13g2_buf_1
XDRV_C4  CODE4  CODE4_SRC  VDRV 0  sg13g2_buf_1
XDRV_C5  CODE5  CODE5_SRC  VDRV 0  sg13g2_buf_1

* ---- code monitor ------------------------------------------------------------------------
* Outside the macro, for scripts/freq.py: the code read back from the pins while EN is high, -1 while
* it is low.
BMON CODEMON 0 V = v(EN) > vdd/2 ? (v(CODE0) > vdd/2) + 2*(v(CODE1) > vdd/2) + 4*(v(CODE2) > vdd/2)
+ + 8*(v(CODE3) > vdd/2) + 16*(v(CODE4) > vdd/2) + 32*(v(CODE5) > vdd/2) : -1
