* startup: EN rises in 100 ps at t0 with the code held; CLK_OUT's periods against the final one (S3), and the
* frequency, supply current and start-up figures that `make typ` prints
.include harness.spice
.param vdd=1.2 code=31
* The run lasts 220 ns after EN (the definition asks for at least 200 ns); scripts/freq.py takes the final period
* as the mean of the last ten, and the error over every period that begins 20 ns or more after EN.
.param t0=2n tend={t0+220n}
VEN EN 0 PWL(0 0 {t0} 0 {t0+100p} {vdd})
VC0 CODE0 0 {vdd*(floor(code/1)-2*floor(code/2))}
VC1 CODE1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VC2 CODE2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VC3 CODE3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VC4 CODE4 0 {vdd*(floor(code/16)-2*floor(code/32))}
VC5 CODE5 0 {vdd*(floor(code/32)-2*floor(code/64))}
.save v(xdut.tap) v(clk_out) i(vdd)
.tran 10p {tend}
.control
run
wrdata startup_i.txt i(vdd)
linearize v(xdut.tap) v(clk_out)
wrdata startup.txt v(xdut.tap) v(clk_out)
.endc
