* carries: every carry of bits 3-5, each state held past its settling
* ==========================================================================================
* carries.sp    The seven carries of bits 3-5, held codes
* ==========================================================================================
.include harness.spice
.param vdd=1.2

* ---- enable ------------------------------------------------------------------------------
VEN   EN_SRC  0  PWL(0 0 1n 0 1.1n {vdd})

* ---- code sequencer ----------------------------------------------------------------------
* The ring clocks its own code: a state s = 0..13 advances every 16 TAP periods and selects
* codes 7, 8, 15, 16, ... 55, 56, that is code = 8 (s >> 1) + 7 + (s & 1); the run stops when
* s reaches 14, which keeps code 56. The period settles within 2-3 TAP periods of a change
* (rail time constants under 0.5 ns), so the last 10 of 16 periods are measured.
* The count is held at 0 while EN is low, so that it starts with the ring's own first edge.
ATAP   [xdut.tap EN]  [tapd en_d]  tobits
AENN   en_d  en_n  inv
* prescaler: sixteen TAP periods a state
AP0    p0n  tapd  null en_n  p0  p0n  dff
AP1    p1n  p0n   null en_n  p1  p1n  dff
AP2    p2n  p1n   null en_n  p2  p2n  dff
AP3    p3n  p2n   null en_n  p3  p3n  dff
* state s3 s2 s1 s0
AS0    s0n  p3n   null en_n  s0  s0n  dff
AS1    s1n  s0n   null en_n  s1  s1n  dff
AS2    s2n  s1n   null en_n  s2  s2n  dff
AS3    s3n  s2n   null en_n  s3  s3n  dff
* bits 0-2 = not (s0 | stop);  bits 3-5 = (s3 s2 s1) + s0;  stop = s3 s2 s1
ASTOP  [s3 s2 s1]  stop  and3
ALOW   [s0 stop]   clow  nor2
AB3    [s1 s0]     c3    xor2
AK1    [s1 s0]     k1    and2
AB4    [s2 k1]     c4    xor2
AK2    [s2 k1]     k2    and2
AB5    [s3 k2]     c5    xor2
ACODE  [clow clow clow c3 c4 c5 stop]  [CODE0_SRC CODE1_SRC CODE2_SRC CODE3_SRC CODE4_SRC CODE5_SRC STOPV]  tovolts
* XSPICE's default delays of 1 ns would smear the schedule: 1 ps, and the pins' edges from buf_1
.model tobits   adc_bridge  in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model tovolts  dac_bridge  out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model inv      d_inverter  rise_delay=1p fall_delay=1p
.model dff      d_dff       clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model and2     d_and       rise_delay=1p fall_delay=1p
.model and3     d_and       rise_delay=1p fall_delay=1p
.model nor2     d_nor       rise_delay=1p fall_delay=1p
.model xor2     d_xor       rise_delay=1p fall_delay=1p

* ---- run ---------------------------------------------------------------------------------
.options method=trap
.save v(xdut.tap) v(clk_out) v(codemon) v(stopv)
.tran 10p 600n
.control
stop when v(stopv) > 0.6
run
wrdata carries.txt v(xdut.tap) v(clk_out) v(codemon)
.endc
