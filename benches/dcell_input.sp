* dcell_input: a dcell's input charge up to its half swing, the load on each of the stage chain's Z
* ==========================================================================================
* dcell_input.sp    Input charge of a ring stage, as the next stage loads a ring node
* ==========================================================================================
.include ../analog/silringclockgen.spice
.param vdd=1.2

* ---- supplies ----------------------------------------------------------------------------
VDD   VDD   0  {vdd}
VEN   EN    0  {vdd}

* ---- code: 0 in the first run, 63 in the second (SEL altered to 1) ------------------------
VSEL  SEL 0  0
BCODE C   0  V = v(SEL) * v(VDD)
XCI   C C C C C C EN D0 D1 D2 D3 D4 D5 VDD 0 codein
XCV   D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 VDD 0 codeinv

* ---- dcells in a chain, the one under test behind a probe ----------------------------------
* The driver shapes the input as a ring node; the stage under test drives two more, so that its
* output, and the Miller charge through its gates, moves as in the ring.
VIN    IN  0  PWL(0 0 2n 0 2.15n {vdd} 12n {vdd} 12.15n 0)
XDRV   IN  A  D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 VDD 0 dcell
VPROBE A   B  0
XDUT   B   Y  D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 VDD 0 dcell
XL1    Y   Z  D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 VDD 0 dcell
XL2    Z   W  D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 VDD 0 dcell
CW     W   0  17.5f

* ---- run ---------------------------------------------------------------------------------
* The charge into the input from the start of each edge to the input's half swing, and that
* charge on VDD/2: the capacitance that delays the driver's crossing.
.tran 5p 22n
.control
run
meas tran vsup find v(vdd) at=1n
meas tran t_fall when v(b)=0.5*vsup fall=1
meas tran t_rise when v(b)=0.5*vsup rise=1
meas tran q_fall integ i(vprobe) from=1.9n to=t_fall
meas tran q_rise integ i(vprobe) from=11.9n to=t_rise
let c0 = (abs(q_fall) + q_rise) / vsup * 1e15
echo "dcell_input: code 0 q_fall $&q_fall q_rise $&q_rise C $&c0 fF"
alter vsel dc = 1
run
meas tran vsup find v(vdd) at=1n
meas tran t_fall when v(b)=0.5*vsup fall=1
meas tran t_rise when v(b)=0.5*vsup rise=1
meas tran q_fall integ i(vprobe) from=1.9n to=t_fall
meas tran q_rise integ i(vprobe) from=11.9n to=t_rise
let c63 = (abs(q_fall) + q_rise) / vsup * 1e15
echo "dcell_input: code 63 q_fall $&q_fall q_rise $&q_rise C $&c63 fF"
.endc
