* codestep: the ring's periods across code changes, for overshoot and settling
* ==========================================================================================
* codestep.sp    Code changes while the ring runs
* ==========================================================================================
.include harness.spice
.param vdd=1.2

* ---- schedule ----------------------------------------------------------------------------
* 15<->16, 31<->32, 47<->48 and 0<->63, each change twice in each direction. The windows are
* 12.37 ns (20.37 ns for 0<->63), no multiple of any ring period, so that the changes fall at
* scattered phases of the ring; scripts/freq.py prints each change with its phase.
.param tseg=12.37n tlong=20.37n t0=8n
.param t1={t0+tseg}
.param t2={t1+tseg}
.param t3={t2+tseg}
.param t4={t3+tseg}
.param t5={t4+tseg}
.param t6={t5+tseg}
.param t7={t6+tseg}
.param t8={t7+tseg}
.param t9={t8+tseg}
.param t10={t9+tseg}
.param t11={t10+tseg}
.param t12={t11+tseg}
.param t13={t12+tlong}
.param t14={t13+tlong}
.param t15={t14+tlong}
.param tend={t15+tlong}
VEN   EN_SRC     0  PWL(0 0 1n 0 1.1n {vdd})
* bits 0-3 are alike in every code of the schedule
VC0   CODE0_SRC  0  PWL(0 {vdd} {t1} {vdd} {t1+50p} 0 {t2} 0 {t2+50p} {vdd} {t3} {vdd} {t3+50p} 0 {t4} 0 {t4+50p} {vdd} {t5} {vdd} {t5+50p} 0 {t6} 0 {t6+50p} {vdd} {t7} {vdd} {t7+50p} 0 {t8} 0 {t8+50p} {vdd} {t9} {vdd} {t9+50p} 0 {t10} 0 {t10+50p} {vdd} {t11} {vdd} {t11+50p} 0 {t13} 0 {t13+50p} {vdd} {t14} {vdd} {t14+50p} 0 {t15} 0 {t15+50p} {vdd})
VC1   CODE1_SRC  CODE0_SRC  0
VC2   CODE2_SRC  CODE0_SRC  0
VC3   CODE3_SRC  CODE0_SRC  0
VC4   CODE4_SRC  0  PWL(0 0 {t1} 0 {t1+50p} {vdd} {t2} {vdd} {t2+50p} 0 {t3} 0 {t3+50p} {vdd} {t5} {vdd} {t5+50p} 0 {t6} 0 {t6+50p} {vdd} {t7} {vdd} {t7+50p} 0 {t9} 0 {t9+50p} {vdd} {t10} {vdd} {t10+50p} 0 {t11} 0 {t11+50p} {vdd} {t12} {vdd} {t12+50p} 0 {t13} 0 {t13+50p} {vdd} {t14} {vdd} {t14+50p} 0 {t15} 0 {t15+50p} {vdd})
VC5   CODE5_SRC  0  PWL(0 0 {t5} 0 {t5+50p} {vdd} {t6} {vdd} {t6+50p} 0 {t7} 0 {t7+50p} {vdd} {t12} {vdd} {t12+50p} 0 {t13} 0 {t13+50p} {vdd} {t14} {vdd} {t14+50p} 0 {t15} 0 {t15+50p} {vdd})

* ---- run ---------------------------------------------------------------------------------
* Trapezoidal steps of 10 ps, as the ends bench
* reltol 1e-3, as the ends bench: both figures compare periods of one run with each other
.options method=trap reltol=1e-3
.save v(xdut.tap) v(clk_out) v(codemon)
.tran 10p {tend}
.control
run
wrdata codestep.txt v(xdut.tap) v(clk_out) v(codemon)
.endc
