* ends: ring frequency at codes 0 and 63, and the carries 15->16 and 31->32
* ==========================================================================================
* ends.sp    Coverage at both ends of the code, and the carries
* ==========================================================================================
.include harness.spice
.param vdd=1.2

* ---- enable ------------------------------------------------------------------------------
VEN   EN_SRC  0  PWL(0 0 1n 0 1.1n {vdd})

* ---- code sequencer ----------------------------------------------------------------------
* The ring clocks its own code: a state s = 0..6 advances every three TAP periods and selects
* codes 0, 15, 16, 31, 32, 63, 63; the run stops when s reaches 7. So every window is sized
* from the corner's own period, and the run is as short as the corner allows. The first whole
* period after a change, and after EN at code 0, is within 0.01 % of the periods that follow
* (ff_cold and ss_hot, four periods a state), so all three are measured. Against four periods a
* state with the first left out: f0 and f63 within 0.01 %, the carries within 0.03 % (ff_cold).
* The count is held at 0 while EN is low, so that it starts with the ring's own first edge.
ATAP   [xdut.tap EN]  [tapd en_d]  tobits
AENN   en_d  en_n  inv
* prescaler: three TAP periods a state, q1 q0 = 00, 01, 10
AQN    [q0 q1]  q0d  nor2
AQ0    q0d  tapd  null en_n  q0  q0n  dff
AQ1    q0   tapd  null en_n  q1  q1n  dff
* state s2 s1 s0
AS0    s0n  q1n   null en_n  s0  s0n  dff
AS1    s1n  s0n   null en_n  s1  s1n  dff
AS2    s2n  s1n   null en_n  s2  s2n  dff
* bits 0-3 = s0 | s2 s1;  bit 4 = s1 | s2 s0;  bit 5 = s2;  stop = s2 s1 s0
AG21   [s2 s1]     g21   and2
AG20   [s2 s0]     g20   and2
ALOW   [s0 g21]    clow  or2
AB4    [s1 g20]    c4    or2
ASTOP  [g21 s0]    stop  and2
ACODE  [clow clow clow clow c4 s2 stop]  [CODE0_SRC CODE1_SRC CODE2_SRC CODE3_SRC CODE4_SRC CODE5_SRC STOPV]  tovolts
* XSPICE's default delays of 1 ns would smear the schedule: 1 ps, and the pins' edges from buf_1
.model tobits   adc_bridge  in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model tovolts  dac_bridge  out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model inv      d_inverter  rise_delay=1p fall_delay=1p
.model dff      d_dff       clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model and2     d_and       rise_delay=1p fall_delay=1p
.model or2      d_or        rise_delay=1p fall_delay=1p
.model nor2     d_nor       rise_delay=1p fall_delay=1p

* ---- run ---------------------------------------------------------------------------------
* Trapezoidal steps of 20 ps. Against 10 ps, which holds every figure within 0.05 % of a 2 ps run,
* f0 and f63 read 0.01 % and 0.053 % low at ss_hot and 0.04 % and 0.045 % low at ff_cold, and the
* carries move by 0.016 % at most. Where the ring is slow the step is held by its largest value, and
* 20 ps takes 41 % less CPU at ss_hot (17.0 against 28.8 s); at ff_cold the truncation error holds it.
* reltol 1e-3, as the model and testmode benches: against 1e-4, f0 within 0.01 % and the carries within
* 0.025 % at ff_cold and ss_hot, and f63 within 0.01 % at ss_hot, where S1's code-63 limit binds; at
* ff_cold f63 and f_out63 read 0.34 % low (1206.4 against 1210.5 MHz, 603.3 against 605.3), 11 % inside
* f_out63's 680 MHz. CPU 15 % less at ss_hot and half at ff_cold, where the truncation error holds the step.
.options method=trap reltol=1e-3
.save v(xdut.tap) v(clk_out) v(codemon) v(stopv)
.tran 20p 400n
.control
stop when v(stopv) > 0.6
run
wrdata ends.txt v(xdut.tap) v(clk_out) v(codemon)
.endc
