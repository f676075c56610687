* carries: every carry of bits 3-5, each state held past its settling
* ==========================================================================================
* carries.sp    The seven carries of bits 3-5, held codes
* ==========================================================================================
.include ring_tap.spice
.param vdd=1.2

* ---- enable ------------------------------------------------------------------------------
VEN   EN_SRC  0  PWL(0 0 1n 0 1.1n {vdd})

* ---- code sequencer ----------------------------------------------------------------------
* The ring clocks its own code: a state s = 0..13 advances every twelve TAP periods and selects
* codes 7, 8, 15, 16, ..., 55, 56, every carry of bits 3-5 (15->16 and 31->32 also run under
* mismatch at every corner in the ends bench, three periods a code). With j = s >> 1 = 0..6,
* code = 8 j + 7 + (s & 1); the run stops when s reaches 14, which keeps code 56.
* The period is within 0.016 % of its final value from the first whole period after a change (ff_cold,
* the sixteen-period version of this deck), so the post step leaves out one TAP edge and measures the
* next ten periods.
* The count is held at 0 while EN is low, so that it starts with the ring's own first edge.
ATAP   [TAP EN]  [tapd en_d]  tobits
AENN   en_d  en_n  inv
* prescaler: four TAP periods, then three of those, twelve a state
AP0    p0n  tapd  null en_n  p0  p0n  dff
AP1    p1n  p0n   null en_n  p1  p1n  dff
AQN    [q0 q1]  q0d  nor2
AQ0    q0d  p1n   null en_n  q0  q0n  dff
AQ1    q0   p1n   null en_n  q1  q1n  dff
* state s3 s2 s1 s0; odd = s0, j = s3 s2 s1
AS0    s0n  q1n   null en_n  s0  s0n  dff
AS1    s1n  s0n   null en_n  s1  s1n  dff
AS2    s2n  s1n   null en_n  s2  s2n  dff
AS3    s3n  s2n   null en_n  s3  s3n  dff
* stop = j == 7;  bits 0-2 = not (odd or stop);  bits 3-5 = j + odd
AST    [s3 s2]     s32   and2
ASTOP  [s32 s1]    stop  and2
ALOW   [s0 stop]   clow  nor2
AU0    [s1 s0]     u0    xor2
AK0    [s1 s0]     k0    and2
AU1    [s2 k0]     u1    xor2
AK1    [s2 k0]     k1    and2
AU2    [s3 k1]     u2    xor2
ACODE  [clow clow clow u0 u1 u2 stop]  [CODE0_SRC CODE1_SRC CODE2_SRC CODE3_SRC CODE4_SRC CODE5_SRC STOPV]  tovolts
* XSPICE's default delays of 1 ns would smear the schedule: 1 ps, and the pins' edges from buf_1
.model tobits   adc_bridge  in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model tovolts  dac_bridge  out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model inv      d_inverter  rise_delay=1p fall_delay=1p
.model dff      d_dff       clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model and2     d_and       rise_delay=1p fall_delay=1p
.model nor2     d_nor       rise_delay=1p fall_delay=1p
.model xor2     d_xor       rise_delay=1p fall_delay=1p

* ---- run ---------------------------------------------------------------------------------
* reltol 1e-3: every carry within 0.001 % of reltol 1e-4 at ff_cold, for 6-24 % less CPU.
* Steps of 20 ps: against 10 ps at ff_cold (no mismatch), every carry within 0.004 % (smallest 0.4781
* against 0.4762 % at 47->48), for 26 CPU-s against 43; the spread of the periods inside a code's
* window grows from 0.032 to 0.107 %, the step's own jitter, which the ten-period mean averages out.
.options method=trap reltol=1e-3
.save v(tap) v(codemon) v(stopv)
.param tstep=20e-12
.tran {tstep} 600n
.control
stop when v(stopv) > 0.6
run
wrdata carries.txt v(tap) v(codemon)
.endc
