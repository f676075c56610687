* startup: CLK_OUT's periods after EN against the final period, with frequency and current
* ==========================================================================================
* startup.sp    Start-up after a 100 ps enable edge
* ==========================================================================================
.include harness.spice
.param vdd=1.2 code=31

* ---- stimulus ----------------------------------------------------------------------------
* The run lasts 220 ns after EN, at least 200 ns by the definition; scripts/freq.py takes the final
* period as the mean of the last ten.
.param t0=2n tend={t0+220n}
VEN   EN_SRC  0  PWL(0 0 {t0} 0 {t0+100p} {vdd})
.include code_dc.spice

* ---- run ---------------------------------------------------------------------------------
* Trapezoidal steps of 10 ps, as the ends bench
.options method=trap
.save v(xdut.tap) v(clk_out) i(vdd)
.tran 10p {tend}
.control
run
wrdata startup_i.txt i(vdd)
wrdata startup.txt v(xdut.tap) v(clk_out)
.endc
