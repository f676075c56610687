* startup: CLK_OUT's periods after EN against the final period, with frequency and current
* ==========================================================================================
* startup.sp    Start-up after a 100 ps enable edge
* ==========================================================================================
.include harness.spice
.param vdd=1.2 code=31

* ---- stimulus ----------------------------------------------------------------------------
* The run lasts 202 ns after EN, at least 200 ns by the definition; scripts/freq.py takes the final
* period as the mean of the last ten.
.param t0=2n tend={t0+202n}
VEN   EN_SRC  0  PWL(0 0 {t0} 0 {t0+100p} {vdd})
.include code_dc.spice

* ---- run ---------------------------------------------------------------------------------
* Trapezoidal steps of 40 ps up to code 31 and 20 ps above. S3 compares periods of one run with
* each other, so most of the step's error cancels. Against 10 ps (max_err_pct, f_mhz):
*   tt, code 31:       40 ps 0.042 %, 599.83 MHz; 20 ps 0.0048 %, 601.39;  10 ps 0.0007 %, 601.96
*   ff_cold, code 31:  40 ps 0.0028 %, 847.53;     20 ps 0.016 %, 851.40;   10 ps 0.0021 %, 853.14
*   ss_hot, code 63:   40 ps 0.025 %, 538.50;      20 ps 0.0017 %, 539.72;  10 ps 0.0005 %, 540.07
*   ff_cold, code 63:  40 ps 0.20 %, 1216.4;       20 ps 0.015 %, 1219.6;   10 ps 0.0031 %, 1224.4
* (limit 1 %). 40 ps takes 35-60 % less CPU where the ring is slow; at ff_cold, code 63 the step is
* held by the truncation error, and 40 ps only costs accuracy. f_mhz, which no row judges, reads up
* to 0.7 % low at 40 ps: make typ sets tstep to 10 ps.
.param tstep={code > 31 ? 20e-12 : 40e-12}
* reltol 1e-3, as the ends bench: S3 compares periods of one run with each other
.options method=trap reltol=1e-3
.save v(xdut.tap) v(clk_out) i(vdd)
.tran {tstep} {tend}
.control
run
wrdata startup_i.txt i(vdd)
wrdata startup.txt v(xdut.tap) v(clk_out)
.endc
