* codestep: the ring's periods across code changes, each code held 30 ns, for overshoot and settling
* ==========================================================================================
* codestep.sp    Code changes while the ring runs
* ==========================================================================================
.include harness.spice
.param vdd=1.2

* ---- schedule ----------------------------------------------------------------------------
* 15->16->15->31->32->31->47->48->47->0->63->0: each of 15<->16, 31<->32, 47<->48 and 0<->63 in
* both directions, joined by 15->31, 31->47 and 47->0, which are judged too. Every code is held
* for thold, at least 30 ns, so that scripts/freq.py takes each code's period from the settled end
* of its own hold. thold is no multiple of any ring period, so that the changes fall at scattered
* phases of the ring; the script prints each change with its phase. The first code gets 10 ns more
* for the start-up.
.param thold=30.37n t1=41n
.param t2={t1+thold}
.param t3={t2+thold}
.param t4={t3+thold}
.param t5={t4+thold}
.param t6={t5+thold}
.param t7={t6+thold}
.param t8={t7+thold}
.param t9={t8+thold}
.param t10={t9+thold}
.param t11={t10+thold}
.param tend={t11+thold}
VEN   EN_SRC     0  PWL(0 0 1n 0 1.1n {vdd})
* bits 0-3 are alike in every code of the schedule
VC0   CODE0_SRC  0  PWL(0 {vdd} {t1} {vdd} {t1+50p} 0 {t2} 0 {t2+50p} {vdd} {t4} {vdd} {t4+50p} 0
+                       {t5} 0 {t5+50p} {vdd} {t7} {vdd} {t7+50p} 0 {t8} 0 {t8+50p} {vdd} {t9} {vdd}
+                       {t9+50p} 0 {t10} 0 {t10+50p} {vdd} {t11} {vdd} {t11+50p} 0)
VC1   CODE1_SRC  CODE0_SRC  0
VC2   CODE2_SRC  CODE0_SRC  0
VC3   CODE3_SRC  CODE0_SRC  0
VC4   CODE4_SRC  0  PWL(0 0 {t1} 0 {t1+50p} {vdd} {t2} {vdd} {t2+50p} 0 {t3} 0 {t3+50p} {vdd} {t4}
+                       {vdd} {t4+50p} 0 {t5} 0 {t5+50p} {vdd} {t6} {vdd} {t6+50p} 0 {t7} 0 {t7+50p}
+                       {vdd} {t8} {vdd} {t8+50p} 0 {t10} 0 {t10+50p} {vdd} {t11} {vdd} {t11+50p} 0)
VC5   CODE5_SRC  0  PWL(0 0 {t4} 0 {t4+50p} {vdd} {t5} {vdd} {t5+50p} 0 {t6} 0 {t6+50p} {vdd} {t9}
+                       {vdd} {t9+50p} 0 {t10} 0 {t10+50p} {vdd} {t11} {vdd} {t11+50p} 0)

* ---- run ---------------------------------------------------------------------------------
* Trapezoidal, reltol 1e-3, as the ends bench: both figures compare periods of one run with each
* other. Steps of at most tstep (the comment in doc/sizing.md gives the check against 10 ps).
.param tstep=20p
.options method=trap reltol=1e-3
.save v(xdut.tap) v(clk_out) v(codemon)
.tran {tstep} {tend}
.control
run
wrdata codestep.txt v(xdut.tap) v(clk_out) v(codemon)
.endc
