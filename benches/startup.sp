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
* Trapezoidal steps of 20 ps. S3 compares periods of one run with each other, so the step's own
* error cancels: at tt, code 31, max_err_pct was 0.0048 % at 20 ps and 0.0007 % at 10 ps (limit 1 %),
* for 39 CPU-s against 64 (signoff sim ... startup --corner tt --at code=31, both steps). f_mhz, which
* no row judges (make typ prints it), read 0.1 % lower at 20 ps: 601.39 against 601.96 MHz.
.options method=trap
.save v(xdut.tap) v(clk_out) i(vdd)
.tran 20p {tend}
.control
run
wrdata startup_i.txt i(vdd)
wrdata startup.txt v(xdut.tap) v(clk_out)
.endc
