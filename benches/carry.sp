* carry: the steps at the carries 15->16 and 31->32 (issue 4, case 1), for the mismatch samples at every corner
.include harness.spice
.param vdd=1.2
* EN rises at 1 ns; codes 15, 16, 31, 32 for tseg each (the first from EN). scripts/freq.py leaves out the
* first 25 ns (start-up) and 10 ns after each change (rail settling, R5).
.param tseg=40n tend={4*tseg}
VEN EN_SRC 0 PWL(0 0 1n 0 1.1n {vdd})
* bit:    code 15       16              31              32
VC0 CODE0_SRC 0 PWL(0 {vdd} {tseg} {vdd} {tseg+50p} 0 {2*tseg} 0 {2*tseg+50p} {vdd} {3*tseg} {vdd} {3*tseg+50p} 0)
VC1 CODE1_SRC 0 PWL(0 {vdd} {tseg} {vdd} {tseg+50p} 0 {2*tseg} 0 {2*tseg+50p} {vdd} {3*tseg} {vdd} {3*tseg+50p} 0)
VC2 CODE2_SRC 0 PWL(0 {vdd} {tseg} {vdd} {tseg+50p} 0 {2*tseg} 0 {2*tseg+50p} {vdd} {3*tseg} {vdd} {3*tseg+50p} 0)
VC3 CODE3_SRC 0 PWL(0 {vdd} {tseg} {vdd} {tseg+50p} 0 {2*tseg} 0 {2*tseg+50p} {vdd} {3*tseg} {vdd} {3*tseg+50p} 0)
VC4 CODE4_SRC 0 PWL(0 0 {tseg} 0 {tseg+50p} {vdd} {3*tseg} {vdd} {3*tseg+50p} 0)
VC5 CODE5_SRC 0 PWL(0 0 {3*tseg} 0 {3*tseg+50p} {vdd})
.save v(xdut.tap) v(clk_out) v(codemon)
.tran 10p {tend}
.control
run
linearize v(xdut.tap) v(clk_out) v(codemon)
wrdata carry.txt v(xdut.tap) v(clk_out) v(codemon)
.endc
