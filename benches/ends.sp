* ends: ring frequency at code 0 and at code 63 (S1), and CLK_OUT at code 63 (project row f_out63, review R9)
.include harness.spice
.param vdd=1.2
* EN rises at 1 ns in 100 ps; code 0 until tsw, then 63 (all pins in 50 ps). scripts/freq.py leaves out the
* first 25 ns (start-up: within 1 % by 20 ns, S3) and 10 ns after the code change (rail settling, R5), and takes
* whole periods of TAP and CLK_OUT over the rest of each stretch; they must agree within 0.1 % (R9).
.param tsw=55n tend=90n
VEN EN_SRC 0 PWL(0 0 1n 0 1.1n {vdd})
VC0 CODE0_SRC 0 PWL(0 0 {tsw} 0 {tsw+50p} {vdd})
VC1 CODE1_SRC 0 PWL(0 0 {tsw} 0 {tsw+50p} {vdd})
VC2 CODE2_SRC 0 PWL(0 0 {tsw} 0 {tsw+50p} {vdd})
VC3 CODE3_SRC 0 PWL(0 0 {tsw} 0 {tsw+50p} {vdd})
VC4 CODE4_SRC 0 PWL(0 0 {tsw} 0 {tsw+50p} {vdd})
VC5 CODE5_SRC 0 PWL(0 0 {tsw} 0 {tsw+50p} {vdd})
.save v(xdut.tap) v(clk_out) v(codemon)
.tran 10p {tend}
.control
run
linearize v(xdut.tap) v(clk_out) v(codemon)
wrdata ends.txt v(xdut.tap) v(clk_out) v(codemon)
.endc
