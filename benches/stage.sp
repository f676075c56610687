* stage: rise and fall delay of each ring position at every code, and the clock path's delays
* ==========================================================================================
* stage.sp    Stage delays against code, and the clock path's delays
* ==========================================================================================
.include ../analog/silringclockgen.spice
.include ../analog/stage_chain.spice
.param vdd=1.2

* ---- supplies ----------------------------------------------------------------------------
VDD   VDD   0  {vdd}
* the pin drivers' own supply, as in the harness
VDRV  VDRV  0  {vdd}

* ---- stage chain -------------------------------------------------------------------------
* EN held high, so that codein passes the code to the chain's networks
VEN   EN_SRC  0  {vdd}
XDRV_EN  EN  EN_SRC  VDRV 0  sg13g2_buf_1
XCH   EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+     SN AN YN ZN S1 A1 Y1 Z1 S2 A2 Y2 Z2 S3 A3 Y3 Z3 S4 A4 Y4 Z4 VDD 0  stage_chain

* ---- the next stage's input on each load's output ----------------------------------------
* In the ring each load's output drives the next stage's input; in the chain it ends in its drawn
* wire. Left so, each load switched with its full Miller charge while Y was still moving, and the
* model ran slow of the ring by 2.3 % at tt and 3.9 % at ff_hot (code 0). A dcell's input takes
* 9.1-9.6 fC falling and 11.5-12.1 fC rising up to its own half swing at tt, codes 0 and 63: the
* charge of 17.5-17.7 fF, and 16.8-19.0 fF over the five corners (benches/dcell_input.sp, signoff
* sim ... dcell_input). Each Z carries tt's 17.5 fF.
CZN ZN 0 17.5f
CZ1 Z1 0 17.5f
CZ2 Z2 0 17.5f
CZ3 Z3 0 17.5f
CZ4 Z4 0 17.5f

* ---- drivers closed into a ring -----------------------------------------------------------
* Each position's driver is the ring's preceding stage. Its input S is a copy of the driver
* before it's output A, through an ideal voltage source that does not load A: the drivers run
* as the ring does (A4 -> SN -> AN -> S1 -> A1 ...), each driving only its own stage under test,
* so that each A has the ring node's shape and its edges come a half period apart at every code
* and corner. With ideal bridges in their place the drivers had sharp inputs, and the model
* was off the ring by up to 2.9 % at tt and 3.6 % at ss_hot, against 1.3 % at tt this way. The
* drivers start when START rises, from the state they hold with SN low.
VSTART   START  0  PWL(0 0 0.5n 0 0.51n {vdd})
BSN  SN  0  V = v(A4) * v(START) / {vdd}
ES1  S1  0  AN  0  1
ES2  S2  0  A1  0  1
ES3  S3  0  A2  0  1
ES4  S4  0  A3  0  1
ALOOPIN  [AN START]  [an_d start_d]  tobits

* ---- code counter ------------------------------------------------------------------------
* The loop clocks the code: a 6-bit count advances every four half periods of the loop, from 0 to
* 63, and the run stops when it reaches 64. The first half period after a change carries the code
* lines' settling, which after a carry lasts longer than half of it at code 63 (the chain's lines
* drive three times the ring's load); the last two give each position one rise and one fall at
* the new code (stage_tables.py).
AENN   start_d  start_n  inv
* a 2 ps pulse at each edge of AN, divided by four
AHD    an_d  an_dd  dly2p
AHP    [an_d an_dd]  half  xor2
AM0    m0n  half  null  start_n  m0  m0n  dff
AM1    m1n  m0n   null  start_n  m1  m1n  dff
* the count waits for the divider's first turn, so that code 0 too follows four half periods
AW     start_d  m1  null  start_n  warm  warm_n  dff
AC0    c0n  m1    null warm_n  c0  c0n  dff
AC1    c1n  c0n   null warm_n  c1  c1n  dff
AC2    c2n  c1n   null warm_n  c2  c2n  dff
AC3    c3n  c2n   null warm_n  c3  c3n  dff
AC4    c4n  c3n   null warm_n  c4  c4n  dff
AC5    c5n  c4n   null warm_n  c5  c5n  dff
AC6    c6n  c5n   null warm_n  c6  c6n  dff
ACODE  [c0 c1 c2 c3 c4 c5]  [CODE0_SRC CODE1_SRC CODE2_SRC CODE3_SRC CODE4_SRC CODE5_SRC]  tovolts
XDRV_C0  CODE0  CODE0_SRC  VDRV 0  sg13g2_buf_1
XDRV_C1  CODE1  CODE1_SRC  VDRV 0  sg13g2_buf_1
XDRV_C2  CODE2  CODE2_SRC  VDRV 0  sg13g2_buf_1
XDRV_C3  CODE3  CODE3_SRC  VDRV 0  sg13g2_buf_1
XDRV_C4  CODE4  CODE4_SRC  VDRV 0  sg13g2_buf_1
XDRV_C5  CODE5  CODE5_SRC  VDRV 0  sg13g2_buf_1
* the code read back from the pins, -1 before the start
BMON CODEMON 0 V = v(START) > vdd/2 ? (v(CODE0) > vdd/2) + 2*(v(CODE1) > vdd/2) + 4*(v(CODE2) > vdd/2)
+ + 8*(v(CODE3) > vdd/2) + 16*(v(CODE4) > vdd/2) + 32*(v(CODE5) > vdd/2) : -1

* ---- clock path on the tap ----------------------------------------------------------------
* Y4 is the tap: clkbuf, the divider, the enable latch and the output driver hang on it as in
* silringclockgen.spice, with its estimated wire loads, the pad and the counter's pin.
XBUF  Y4 CK VDD 0                 clkbuf
XENL  EN Q CK ENL VDD 0           enlatch
XDIV  CK ENL Q VDD 0              tspc_div2
XOUT  Q ENL CLK_OUT CKDIV VDD 0   outdrv
CWTAP  Y4   0  2f
CWCK   CK   0  3f
CWQ    Q    0  3f
CWENL  ENL  0  10f
CPAD   CLK_OUT  0  60f
CCKDIV CKDIV    0  15f
.ic v(enl)={vdd}

* ---- digital models and the stop ------------------------------------------------------------
* XSPICE's default delays of 1 ns would shift the count: 1 ps
.model tobits   adc_bridge  in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model tovolts  dac_bridge  out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model inv      d_inverter  rise_delay=1p fall_delay=1p
.model and2     d_and       rise_delay=1p fall_delay=1p
.model xor2     d_xor       rise_delay=1p fall_delay=1p
.model dly2p    d_buffer    rise_delay=2p fall_delay=2p
.model dff      d_dff       clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
* the run stops once the count has reached 64
ASTOP  [c6]  [STOPV]  tovolts

* ---- run ---------------------------------------------------------------------------------
* Trapezoidal steps of at most 20 ps at reltol 1e-3, and the default trtol of 7 that XSPICE would
* lower to 1. The macro deck's 10 ps steps give 299.12 and 858.04 MHz at codes 0 and 63, tt, against
* 299.1 and 858.8 MHz from the sweep bench at reltol 1e-4 and trtol 1: 0.1 %. Here 20 ps steps give
* each code's sum of delays within 0.21 % of 10 ps steps (mean 0.09 %) and the start excess within
* 3.2 ps, at tt (model/stage_tables.py on both runs), for 99 CPU-s against 173: the model bench runs
* this deck at every corner, and again under its planted fault.
.options method=trap reltol=1e-3
.save v(codemon) v(an) v(yn) v(a1) v(y1) v(a2) v(y2) v(a3) v(y3) v(a4) v(y4)
+ v(ck) v(q) v(clk_out) v(ckdiv) v(stopv)
.tran 20p 1u
.control
set xtrtol=7
stop when v(stopv) > 0.6
run
wrdata stage.txt v(codemon) v(an) v(yn) v(a1) v(y1) v(a2) v(y2) v(a3) v(y3) v(a4) v(y4)
wrdata clock.txt v(ck) v(q) v(clk_out) v(ckdiv)
.endc
