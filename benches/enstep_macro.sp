* enstep_macro: EN falling at one offset from a landmark on the whole macro, then a restart
* ==========================================================================================
* enstep_macro.sp    EN stepped across the enable latch, whole macro
* ==========================================================================================
.include harness.spice
.param vdd=1.2 code=63

* ---- stimulus ----------------------------------------------------------------------------
* EN rises at 1 ns. With land = 0 it stays high: the reference run, whose CK falls and Q rises
* are the landmarks (scripts/enstep.py). Otherwise EN's pin falls shift seconds from the landmark
* at land, through a 100 ps ramp and the pin driver; enf, from the ramp's middle to the pin's half
* VDD at tt, is the first make enstep_macro's. EN rises again tgap later, once the ring has
* stopped. The run up to EN's fall is the reference run.
.param land=0 shift=0 enf=65.5p
.param tgap={code == 0 ? 8n : 4n} tpost={code == 0 ? 12n : 5n}
.param tfall={shift + (land > 0 ? land - enf - 50p : 1)}
.param tend={land > 0 ? tfall + tgap + tpost : (code == 0 ? 40n : 15n)}
VEN   EN_SRC  0  PWL(0 0 1n 0 1.1n {vdd} {tfall} {vdd} {tfall+100p} 0 {tfall+tgap} 0 {tfall+tgap+100p} {vdd})
.include code_dc.spice

* ---- run ---------------------------------------------------------------------------------
.options method=trap reltol=1e-3
.save v(en) v(xdut.enl) v(clk_out) v(ckdiv) v(xdut.ck) v(xdut.q)
.tran 20p {tend}
.control
set filetype=binary
run
write enstep_macro.raw
.endc
