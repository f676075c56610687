* model_macro: the macro over EN starts and stops, then all 64 codes, for the model bench
* ==========================================================================================
* model_macro.sp    The macro over EN edges and all codes
* ==========================================================================================
.include harness.spice
.param vdd=1.2

* ---- EN edges ----------------------------------------------------------------------------
* benches/model.py writes model_edges.spice: EN_SRC as a PWL, each code bit as a PWL source
* EB0..EB5, tsweep and tstop, and runs the deck twice. In the first run EN rises at tsweep, 1 ns,
* for the sweep below, which stops the run; in the second EN starts and stops the ring at fixed
* codes, and the run ends at tstop, before tsweep.
.include model_edges.spice
* digital names of their own: ngspice takes EB0 and eb0 as one node
AEB  [EB0 EB1 EB2 EB3 EB4 EB5 SWEEP]  [ebd0 ebd1 ebd2 ebd3 ebd4 ebd5 sweep_d]  tobits

* ---- code counter ------------------------------------------------------------------------
* From tsweep the ring clocks its own code: a 6-bit count advances every three half periods of
* TAP, from 0 to 63, and the run stops when it reaches 64. The first half period after a change
* carries the code lines' settling; the two after it are the period measured.
VSWEEP SWEEP 0 PWL(0 0 {tsweep} 0 {tsweep+10p} {vdd})
ATAP   [xdut.tap]  [tapd]  tobits
AENN   sweep_d  sweep_n  inv
AHD    tapd  tapdd  dly2p
AHP    [tapd tapdd]  half  xor2
AM0    m2  half  sweep_n  null     m0  m0n  dff
AM1    m0  half  null     sweep_n  m1  m1n  dff
AM2    m1  half  null     sweep_n  m2  m2n  dff
* the count waits for the ring counter's first turn, so that code 0 too follows three half periods
AW     sweep_d  m0  null  sweep_n  warm  warm_n  dff
AC0    c0n  m0    null warm_n  c0  c0n  dff
AC1    c1n  c0n   null warm_n  c1  c1n  dff
AC2    c2n  c1n   null warm_n  c2  c2n  dff
AC3    c3n  c2n   null warm_n  c3  c3n  dff
AC4    c4n  c3n   null warm_n  c4  c4n  dff
AC5    c5n  c4n   null warm_n  c5  c5n  dff
AC6    c6n  c5n   null warm_n  c6  c6n  dff
* the code at the pins: the EN part's bits, or the count, which is held at 0 until tsweep
AB0    [ebd0 c0]  b0  or2
AB1    [ebd1 c1]  b1  or2
AB2    [ebd2 c2]  b2  or2
AB3    [ebd3 c3]  b3  or2
AB4    [ebd4 c4]  b4  or2
AB5    [ebd5 c5]  b5  or2
ACODE  [b0 b1 b2 b3 b4 b5 c6]  [CODE0_SRC CODE1_SRC CODE2_SRC CODE3_SRC CODE4_SRC CODE5_SRC STOPV]  tovolts
* XSPICE's default delays of 1 ns would smear the schedule: 1 ps, and the pins' edges from buf_1
.model tobits   adc_bridge  in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model tovolts  dac_bridge  out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model inv      d_inverter  rise_delay=1p fall_delay=1p
.model or2      d_or        rise_delay=1p fall_delay=1p
.model xor2     d_xor       rise_delay=1p fall_delay=1p
.model dly2p    d_buffer    rise_delay=2p fall_delay=2p
.model dff      d_dff       clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p

* ---- run ---------------------------------------------------------------------------------
* Trapezoidal steps of at most 10 ps at reltol 1e-3, trtol 7 (the stage bench's 20). The sweep's
* period ends at each code's last TAP edge and begins a half period after the change, when the
* code lines have settled. Checked at tt against one run at 5 ps, reltol 1e-4, trtol 1 and four
* half periods a code (the model bench's macro deck so changed, 138 CPU-s against 56): every
* code's frequency within 0.24 % (code 62), mean -0.04 %, and err_pct 1.277 against 1.279 %.
* Steps of at most 20 ps since, as in the sweep bench, the largest step holds where the ring is slow:
* against 10 ps, err_pct 1.525 against 1.694 % at tt and 1.445 against 1.496 % at ss_hot, edge_err_ns
* 0.023 against 0.018 and 0.024 against 0.027 ns, for 27 % less CPU (signoff sim ... model --corner tt,ss_hot).
.options method=trap reltol=1e-3
.save v(xdut.tap) v(clk_out) v(en) v(codemon) v(stopv)
.tran 20p {tstop}
.control
set xtrtol=7
stop when v(stopv) > 0.6
run
wrdata macro.txt v(xdut.tap) v(clk_out) v(en) v(codemon)
.endc
