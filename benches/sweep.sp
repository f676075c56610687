* sweep: all 64 codes in one transient, for monotonic tuning, the largest step and power
* ==========================================================================================
* sweep.sp    All 64 codes, stepped by the ring itself
* ==========================================================================================
.include harness.spice
.param vdd=1.2

* ---- enable ------------------------------------------------------------------------------
VEN   EN_SRC  0  PWL(0 0 1n 0 1.1n {vdd})

* ---- code counter ------------------------------------------------------------------------
* The ring clocks its own code: a 6-bit count advances every three TAP periods, from 0 to 63,
* and the run stops when it reaches 64. Each code thus gets three periods of its own, at every
* corner, all measured: the first whole period after a change is within 0.01 % of the periods
* that follow (the ends bench). TM = 0: no counter here; CKDIV has its 15 fF pin load.
* The count is held at 0 while EN is low, so that it starts with the ring's own first edge.
ATAP   [xdut.tap EN]  [tapd en_d]  tobits
AENN   en_d  en_n  inv
* prescaler: three TAP periods a code, q1 q0 = 00, 01, 10
AQN    [q0 q1]  q0d  nor2
AQ0    q0d  tapd  null en_n  q0  q0n  dff
AQ1    q0   tapd  null en_n  q1  q1n  dff
* ripple count c6..c0
AC0    c0n  q1n   null en_n  c0  c0n  dff
AC1    c1n  c0n   null en_n  c1  c1n  dff
AC2    c2n  c1n   null en_n  c2  c2n  dff
AC3    c3n  c2n   null en_n  c3  c3n  dff
AC4    c4n  c3n   null en_n  c4  c4n  dff
AC5    c5n  c4n   null en_n  c5  c5n  dff
AC6    c6n  c5n   null en_n  c6  c6n  dff
ACODE  [c0 c1 c2 c3 c4 c5 c6]  [CODE0_SRC CODE1_SRC CODE2_SRC CODE3_SRC CODE4_SRC CODE5_SRC STOPV]  tovolts
* XSPICE's default delays of 1 ns would smear the schedule: 1 ps, and the pins' edges from buf_1
.model tobits   adc_bridge  in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model tovolts  dac_bridge  out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model inv      d_inverter  rise_delay=1p fall_delay=1p
.model dff      d_dff       clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model nor2     d_nor       rise_delay=1p fall_delay=1p

* ---- run ---------------------------------------------------------------------------------
* Trapezoidal steps of 20 ps. Against 10 ps at ss_hot: smallest step 0.3494 against 0.3475 %, largest
* 3.8639 against 3.8645 %, every carry within 0.002 %, p480_uw 154.79 against 154.82 and the spread of a
* window's periods 0.018 against 0.004 %, for 164 CPU-s against 292 (where the ring is slow the step is
* held by its largest value; at ff_cold by the truncation error).
.options method=trap
.save v(xdut.tap) v(clk_out) v(codemon) v(stopv) i(vdd)
.tran 20p 2u
.control
stop when v(stopv) > 0.6
run
wrdata sweep_i.txt i(vdd)
wrdata sweep.txt v(xdut.tap) v(clk_out) v(codemon)
.endc
