* ==========================================================================================
* ring_tap.spice    The ring core with the macro's load on its tap
* ==========================================================================================
* For the carries bench: the ring core alone, its TAP loaded as in the macro, so that thirty
* mismatch samples of held codes cost a quarter less than the whole macro. EN drives the core
* directly, as ENL does in the macro; CODE0_SRC..CODE5_SRC and EN_SRC as in harness.spice.
.include ../analog/silringclockgen.spice

* ---- supplies ----------------------------------------------------------------------------
VDD   VDD   0  {vdd}
VDRV  VDRV  0  {vdd}

* ---- ring core and its tap's load --------------------------------------------------------
XCORE  EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TAP VDD 0  ring_core
XBUF   TAP CK VDD 0  clkbuf
* the macro's wire estimates on TAP and CK (analog/silringclockgen.spice)
CWTAP  TAP  0  2f
CWCK   CK   0  3f
* the divider's and the enable latch's gates on CK, 2.4 um at about 1 fF a um
CCKG   CK   0  2.5f

* ---- pin drivers -------------------------------------------------------------------------
XDRV_EN  EN     EN_SRC     VDRV 0  sg13g2_buf_1
XDRV_C0  CODE0  CODE0_SRC  VDRV 0  sg13g2_buf_1
XDRV_C1  CODE1  CODE1_SRC  VDRV 0  sg13g2_buf_1
XDRV_C2  CODE2  CODE2_SRC  VDRV 0  sg13g2_buf_1
XDRV_C3  CODE3  CODE3_SRC  VDRV 0  sg13g2_buf_1
XDRV_C4  CODE4  CODE4_SRC  VDRV 0  sg13g2_buf_1
XDRV_C5  CODE5  CODE5_SRC  VDRV 0  sg13g2_buf_1

* ---- code monitor ------------------------------------------------------------------------
* the code read back from the pins while EN is high, -1 while it is low (scripts/freq.py)
BMON CODEMON 0 V = v(EN) > vdd/2 ? (v(CODE0) > vdd/2) + 2*(v(CODE1) > vdd/2) + 4*(v(CODE2) > vdd/2)
+ + 8*(v(CODE3) > vdd/2) + 16*(v(CODE4) > vdd/2) + 32*(v(CODE5) > vdd/2) : -1
