* core_ring: the extracted ring core alone, its ring frequency at code 63
* ==========================================================================================
* core_ring.sp    Drawn ring core alone at code 63
* ==========================================================================================
.param vdd=1.2
* The core is the cell under test; TAP carries only the clock buffer's first gate (about 1 fF).
VDD   VDD   0  {vdd}
VDRV  VDRV  0  {vdd}
XCORE EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TAP VDD 0  ring_core
CTAP  TAP   0  1f

* ---- pin drivers: EN rises at 1 ns, the code is held at 63 ----
VEN   EN_SRC  0  PWL(0 0 1n 0 1.1n {vdd})
VCODE CODE_SRC 0 {vdd}
XDRV_EN  EN     EN_SRC    VDRV 0  sg13g2_buf_1
XDRV_C0  CODE0  CODE_SRC  VDRV 0  sg13g2_buf_1
XDRV_C1  CODE1  CODE_SRC  VDRV 0  sg13g2_buf_1
XDRV_C2  CODE2  CODE_SRC  VDRV 0  sg13g2_buf_1
XDRV_C3  CODE3  CODE_SRC  VDRV 0  sg13g2_buf_1
XDRV_C4  CODE4  CODE_SRC  VDRV 0  sg13g2_buf_1
XDRV_C5  CODE5  CODE_SRC  VDRV 0  sg13g2_buf_1

* Ten whole periods after 12 ns: the rails settle within a few ns of EN (first cut, startup bench).
.save v(TAP)
.tran 10p 36n
.meas tran t_first when v(TAP)=vdd/2 rise=1 td=12n
.meas tran t_last  when v(TAP)=vdd/2 rise=11 td=12n
.meas tran f_code63_mhz param='10/(t_last-t_first)/1e6'
.end
