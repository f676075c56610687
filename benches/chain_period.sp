* chain_period: the extracted stage chain's estimate of the ring period at code 63
* ==========================================================================================
* chain_period.sp    Stage chain at code 63, each position once each way
* ==========================================================================================
.param vdd=1.2
* Y4 carries the clock buffer's first gate (about 1 fF), as TAP does in the core_ring bench.
VDD   VDD   0  {vdd}
VDRV  VDRV  0  {vdd}
XCHAIN EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 SN AN YN ZN S1 A1 Y1 Z1 S2 A2 Y2 Z2
+ S3 A3 Y3 Z3 S4 A4 Y4 Z4 VDD 0 stage_chain
CY4   Y4    0  1f

* ---- pin drivers: EN high, code 63 ----
XDRV_EN  EN     VDRV  VDRV 0  sg13g2_buf_1
XDRV_C0  CODE0  VDRV  VDRV 0  sg13g2_buf_1
XDRV_C1  CODE1  VDRV  VDRV 0  sg13g2_buf_1
XDRV_C2  CODE2  VDRV  VDRV 0  sg13g2_buf_1
XDRV_C3  CODE3  VDRV  VDRV 0  sg13g2_buf_1
XDRV_C4  CODE4  VDRV  VDRV 0  sg13g2_buf_1
XDRV_C5  CODE5  VDRV  VDRV 0  sg13g2_buf_1

* ---- chain inputs ----
* One position switches at a time, 0.6 ns apart, as one stage at a time does in the ring.
VSN  SN_SRC  0  PWL(0 0 0.50n 0 0.52n {vdd} 3.50n {vdd} 3.52n 0)
VS1  S1_SRC  0  PWL(0 0 1.10n 0 1.12n {vdd} 4.10n {vdd} 4.12n 0)
VS2  S2_SRC  0  PWL(0 0 1.70n 0 1.72n {vdd} 4.70n {vdd} 4.72n 0)
VS3  S3_SRC  0  PWL(0 0 2.30n 0 2.32n {vdd} 5.30n {vdd} 5.32n 0)
VS4  S4_SRC  0  PWL(0 0 2.90n 0 2.92n {vdd} 5.90n {vdd} 5.92n 0)
XDRV_SN  SN  SN_SRC  VDRV 0  sg13g2_buf_1
XDRV_S1  S1  S1_SRC  VDRV 0  sg13g2_buf_1
XDRV_S2  S2  S2_SRC  VDRV 0  sg13g2_buf_1
XDRV_S3  S3  S3_SRC  VDRV 0  sg13g2_buf_1
XDRV_S4  S4  S4_SRC  VDRV 0  sg13g2_buf_1

* ---- delays, 50 % to 50 % ----
* S rising makes A fall and Y rise: the rise delay; S falling gives the fall delay.
.save v(AN) v(YN) v(A1) v(Y1) v(A2) v(Y2) v(A3) v(Y3) v(A4) v(Y4)
.tran 2p 6.8n
.meas tran rise_n  trig v(AN) val={vdd/2} fall=1 targ v(YN) val={vdd/2} rise=1
.meas tran fall_n  trig v(AN) val={vdd/2} rise=1 targ v(YN) val={vdd/2} fall=1
.meas tran rise_1  trig v(A1) val={vdd/2} fall=1 targ v(Y1) val={vdd/2} rise=1
.meas tran fall_1  trig v(A1) val={vdd/2} rise=1 targ v(Y1) val={vdd/2} fall=1
.meas tran rise_2  trig v(A2) val={vdd/2} fall=1 targ v(Y2) val={vdd/2} rise=1
.meas tran fall_2  trig v(A2) val={vdd/2} rise=1 targ v(Y2) val={vdd/2} fall=1
.meas tran rise_3  trig v(A3) val={vdd/2} fall=1 targ v(Y3) val={vdd/2} rise=1
.meas tran fall_3  trig v(A3) val={vdd/2} rise=1 targ v(Y3) val={vdd/2} fall=1
.meas tran rise_4  trig v(A4) val={vdd/2} fall=1 targ v(Y4) val={vdd/2} rise=1
.meas tran fall_4  trig v(A4) val={vdd/2} rise=1 targ v(Y4) val={vdd/2} fall=1
.meas tran period_ps param='(rise_n+fall_n+rise_1+fall_1+rise_2+fall_2+rise_3+fall_3+rise_4+fall_4)*1e12'
.end
