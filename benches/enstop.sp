* enstop: EN falling and rising at eight phases of the ring, shortest pulse on CLK_OUT and CKDIV
* ==========================================================================================
* enstop.sp    EN stops and restarts at eight ring phases
* ==========================================================================================
.include harness.spice
.param vdd=1.2 code=63

* ---- request slots ------------------------------------------------------------------------
* Request k arms at tk. Its EN fall is retimed by the ring to phase m/20 of the CLK_OUT period,
* counted in stage delays from the TAP rise that sets Q: m = 3, 5, 8, 10 armed by Q rising, and
* 13, 15, 18, 20 armed by Q falling. EN then stays low for lk, between a fraction of the stop's
* own latency and a whole stop, so that some starts meet the ring still stopping. tcap covers
* arming and capture (1.5 CLK_OUT periods at code 63, ss_hot), trun the restart (twice after the
* last start, so that a whole pulse follows it).
.param tcap=6n trun=3.5n tk0=4n
.param l0=2.0n l1=0.3n l2=3.0n l3=6n l4=1.0n l5=6n l6=1.4n l7=6n
.param tk1={tk0+tcap+l0+trun} tk2={tk1+tcap+l1+trun} tk3={tk2+tcap+l2+trun}
.param tk4={tk3+tcap+l3+trun} tk5={tk4+tcap+l4+trun} tk6={tk5+tcap+l5+trun}
.param tk7={tk6+tcap+l6+trun} tend={tk7+tcap+l7+2*trun}
VR0 RQ0 0 PWL(0 0 {tk0} 0 {tk0+10p} {vdd} {tk0+tcap+l0} {vdd} {tk0+tcap+l0+10p} 0)
VR1 RQ1 0 PWL(0 0 {tk1} 0 {tk1+10p} {vdd} {tk1+tcap+l1} {vdd} {tk1+tcap+l1+10p} 0)
VR2 RQ2 0 PWL(0 0 {tk2} 0 {tk2+10p} {vdd} {tk2+tcap+l2} {vdd} {tk2+tcap+l2+10p} 0)
VR3 RQ3 0 PWL(0 0 {tk3} 0 {tk3+10p} {vdd} {tk3+tcap+l3} {vdd} {tk3+tcap+l3+10p} 0)
VR4 RQ4 0 PWL(0 0 {tk4} 0 {tk4+10p} {vdd} {tk4+tcap+l4} {vdd} {tk4+tcap+l4+10p} 0)
VR5 RQ5 0 PWL(0 0 {tk5} 0 {tk5+10p} {vdd} {tk5+tcap+l5} {vdd} {tk5+tcap+l5+10p} 0)
VR6 RQ6 0 PWL(0 0 {tk6} 0 {tk6+10p} {vdd} {tk6+tcap+l6} {vdd} {tk6+tcap+l6+10p} 0)
VR7 RQ7 0 PWL(0 0 {tk7} 0 {tk7+10p} {vdd} {tk7+tcap+l7} {vdd} {tk7+tcap+l7+10p} 0)

* ---- retiming -----------------------------------------------------------------------------
* XSPICE at 1 ps delays (the default 1 ns would destroy the ring's phases). Digital nodes need
* names of their own: ngspice takes RQ0 and rq0 as one node.
AIN [RQ0 RQ1 RQ2 RQ3 RQ4 RQ5 RQ6 RQ7 xdut.q xdut.tap xdut.xcore.r2]
+ [req0 req1 req2 req3 req4 req5 req6 req7 q_d tap_d r2_d] tobits
.model tobits adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
AQN q_d q_n inv1p
ATAPN tap_d tap_n inv1p
AR2N r2_d r2_n inv1p
ARN0 req0 rn0 inv1p
ARN1 req1 rn1 inv1p
ARN2 req2 rn2 inv1p
ARN3 req3 rn3 inv1p
ARN4 req4 rn4 inv1p
ARN5 req5 rn5 inv1p
ARN6 req6 rn6 inv1p
ARN7 req7 rn7 inv1p
* arm on a Q edge, then fall on the chosen ring edge: m = 3 (R2 fall), 5 (TAP fall), 8 (R2 rise),
* 10 (TAP rise) after Q rises; the same edges after Q falls
AA0 req0 q_d   null rn0 a0 null ff1p
AA1 req1 q_d   null rn1 a1 null ff1p
AA2 req2 q_d   null rn2 a2 null ff1p
AA3 req3 q_d   null rn3 a3 null ff1p
AA4 req4 q_n   null rn4 a4 null ff1p
AA5 req5 q_n   null rn5 a5 null ff1p
AA6 req6 q_n   null rn6 a6 null ff1p
AA7 req7 q_n   null rn7 a7 null ff1p
AS0 a0  r2_n  null rn0 s0 null ff1p
AS1 a1  tap_n null rn1 s1 null ff1p
AS2 a2  r2_d  null rn2 s2 null ff1p
AS3 a3  tap_d null rn3 s3 null ff1p
AS4 a4  r2_n  null rn4 s4 null ff1p
AS5 a5  tap_n null rn5 s5 null ff1p
AS6 a6  r2_d  null rn6 s6 null ff1p
AS7 a7  tap_d null rn7 s7 null ff1p
* EN low for lk after each retimed fall
AD0 s0 d0 dly0
AD1 s1 d1 dly1
AD2 s2 d2 dly2
AD3 s3 d3 dly3
AD4 s4 d4 dly4
AD5 s5 d5 dly5
AD6 s6 d6 dly6
AD7 s7 d7 dly7
ADN0 d0 dn0 inv1p
AP0 [s0 dn0] p0 and1p
ADN1 d1 dn1 inv1p
AP1 [s1 dn1] p1 and1p
ADN2 d2 dn2 inv1p
AP2 [s2 dn2] p2 and1p
ADN3 d3 dn3 inv1p
AP3 [s3 dn3] p3 and1p
ADN4 d4 dn4 inv1p
AP4 [s4 dn4] p4 and1p
ADN5 d5 dn5 inv1p
AP5 [s5 dn5] p5 and1p
ADN6 d6 dn6 inv1p
AP6 [s6 dn6] p6 and1p
ADN7 d7 dn7 inv1p
AP7 [s7 dn7] p7 and1p
* EN low before 1 ns: the run starts from the stopped ring's operating point
VINIT INIT 0 PWL(0 {vdd} 1n {vdd} 1.01n 0)
AINI [INIT] [init_d] tobits
AEN [p0 p1 p2 p3 p4 p5 p6 p7 init_d] en_d nor1p
.model inv1p d_inverter rise_delay=1p fall_delay=1p
.model and1p d_and rise_delay=1p fall_delay=1p
.model nor1p d_nor rise_delay=1p fall_delay=1p
.model ff1p d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model dly0 d_buffer rise_delay={l0} fall_delay=1p
.model dly1 d_buffer rise_delay={l1} fall_delay=1p
.model dly2 d_buffer rise_delay={l2} fall_delay=1p
.model dly3 d_buffer rise_delay={l3} fall_delay=1p
.model dly4 d_buffer rise_delay={l4} fall_delay=1p
.model dly5 d_buffer rise_delay={l5} fall_delay=1p
.model dly6 d_buffer rise_delay={l6} fall_delay=1p
.model dly7 d_buffer rise_delay={l7} fall_delay=1p
* EN's source: 100 ps edges, through the harness's sg13g2_buf_1 to the pin
AENV [en_d] [EN_SRC] toen
.model toen dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.include code_dc.spice

.save v(clk_out) v(ckdiv) v(en)
.tran 50p {tend}
.control
run
wrdata enstop.txt v(clk_out) v(ckdiv) v(en)
.endc
