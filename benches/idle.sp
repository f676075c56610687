* idle: supply current of the macro with EN = 0, after a run, once every node has settled
* ==========================================================================================
* idle.sp    Disabled supply current
* ==========================================================================================
.include harness.spice
.param vdd=1.2 code=63

* ---- stimulus ----------------------------------------------------------------------------
* EN high from 1 ns to 31 ns, then low for 5 us: leakage at 85 C settles in microseconds.
.param toff=31n tend={toff+5u}
VEN   EN_SRC  0  PWL(0 0 1n 0 1.1n {vdd} {toff} {vdd} {toff+100p} 0)
.include code_dc.spice

* ---- run ---------------------------------------------------------------------------------
.save i(vdd)
* the step may grow to 2 ns once the ring has stopped
.tran 10p {tend} 0 2n
.meas tran i_off_na avg par('-1e9*i(vdd)') from={tend-1u} to={tend}
