* sweep: all 64 codes in one continuous transient (S2 monotonic and largest step, S4 power near 480 MHz)
.include harness.spice
.param vdd=1.2
* EN rises at 1 ns in 100 ps. Code n is applied from t0 + n*tcode (code 0 from EN); each bit is a square wave, so
* every bit that changes at a code boundary changes at once (31->32 included). scripts/freq.py leaves out the first
* 25 ns (start-up), then 6 ns after each change (rail settling: 12 time constants of the 0.5 ns budget, R5), and
* takes whole periods of TAP and CLK_OUT over the rest of each code. TM = 0: no counter in this deck; CKDIV has
* its 15 fF pin load.
.param t0=20n tcode=30n tedge=50p tend={t0+64*tcode}
VEN EN_SRC 0 PWL(0 0 1n 0 1.1n {vdd})
VC0 CODE0_SRC 0 PULSE(0 {vdd} {t0+1*tcode} {tedge} {tedge} {1*tcode-tedge} {2*tcode})
VC1 CODE1_SRC 0 PULSE(0 {vdd} {t0+2*tcode} {tedge} {tedge} {2*tcode-tedge} {4*tcode})
VC2 CODE2_SRC 0 PULSE(0 {vdd} {t0+4*tcode} {tedge} {tedge} {4*tcode-tedge} {8*tcode})
VC3 CODE3_SRC 0 PULSE(0 {vdd} {t0+8*tcode} {tedge} {tedge} {8*tcode-tedge} {16*tcode})
VC4 CODE4_SRC 0 PULSE(0 {vdd} {t0+16*tcode} {tedge} {tedge} {16*tcode-tedge} {32*tcode})
VC5 CODE5_SRC 0 PULSE(0 {vdd} {t0+32*tcode} {tedge} {tedge} {32*tcode-tedge} {64*tcode})
.save v(xdut.tap) v(clk_out) v(codemon) i(vdd)
.tran 10p {tend}
.control
run
wrdata sweep_i.txt i(vdd)
linearize v(xdut.tap) v(clk_out) v(codemon)
wrdata sweep.txt v(xdut.tap) v(clk_out) v(codemon)
.endc
