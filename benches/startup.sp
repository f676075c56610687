* startup: EN rises in 100 ps at t0 with the code held; CLK_OUT's periods against the final one (S3), and the
* frequency, supply current and start-up figures that `make typ` prints
.include harness.spice
.param vdd=1.2 code=31
* The run lasts 220 ns after EN (the definition asks for at least 200 ns); scripts/freq.py takes the final period
* as the mean of the last ten, and the error over every period that begins 20 ns or more after EN.
.param t0=2n tend={t0+220n}
VEN EN_SRC 0 PWL(0 0 {t0} 0 {t0+100p} {vdd})
.include code_dc.spice
.save v(xdut.tap) v(clk_out) i(vdd)
.tran 10p {tend}
.control
run
wrdata startup_i.txt i(vdd)
linearize v(xdut.tap) v(clk_out)
wrdata startup.txt v(xdut.tap) v(clk_out)
.endc
