* stage_enable: the enable latch's start and stop arcs and the NAND's release at every code
* ==========================================================================================
* stage_enable.sp    Enable replica: latch arcs and the NAND's release
* ==========================================================================================
.include ../analog/silringclockgen.spice
.param vdd=1.2

* ---- supplies ----------------------------------------------------------------------------
VDD   VDD   0  {vdd}
* the pin drivers' own supply, as in the harness
VDRV  VDRV  0  {vdd}

* ---- enable replica ----------------------------------------------------------------------
* An enable latch driven by clean edges on EN, Q and CK, loaded as ENL is in the macro: the
* NAND's EN input (its A held high, its output on a dcell as R0 is), the code gates, the
* divider's reset, the output gate and the wire. It has its own code, stepped 0 to 63 in windows
* of tcode, because ENL switches the code gates as it starts the NAND. In each window EN rises
* while Q is low and CK high, as at a start; then Q rises, EN falls, and the fall of Q lets the
* latch take EN, as at a stop. The NAND's A is low from after the stop until before the next
* window, to bring its output high again. stage_tables.py reads the window from tcode and
* fails when an arc ends outside its own window. The replica runs apart from the chain: in one
* transient each would take the other's time steps, which doubled the chain's CPU time.
.param tcode=2.4n tedge=20p
VCLKR  CLKR_SRC  0  PULSE(0 {vdd} {tcode} {tedge} {tedge} {tcode/2-tedge} {tcode})
ACLKR  [CLKR_SRC]  [clkr_d]  tobits
AR0   r0n  clkr_d  null null  r0  r0n  dff
AR1   r1n  r0n     null null  r1  r1n  dff
AR2   r2n  r1n     null null  r2  r2n  dff
AR3   r3n  r2n     null null  r3  r3n  dff
AR4   r4n  r3n     null null  r4  r4n  dff
AR5   r5n  r4n     null null  r5  r5n  dff
AR6   r6n  r5n     null null  r6  r6n  dff
ACODER [r0 r1 r2 r3 r4 r5]  [CODER0_SRC CODER1_SRC CODER2_SRC CODER3_SRC CODER4_SRC CODER5_SRC]  tovolts
XDRV_R0  CODER0  CODER0_SRC  VDRV 0  sg13g2_buf_1
XDRV_R1  CODER1  CODER1_SRC  VDRV 0  sg13g2_buf_1
XDRV_R2  CODER2  CODER2_SRC  VDRV 0  sg13g2_buf_1
XDRV_R3  CODER3  CODER3_SRC  VDRV 0  sg13g2_buf_1
XDRV_R4  CODER4  CODER4_SRC  VDRV 0  sg13g2_buf_1
XDRV_R5  CODER5  CODER5_SRC  VDRV 0  sg13g2_buf_1
VENR  ENR_SRC 0  PULSE(0 {vdd} 0.1n {tedge} {tedge} {0.9n-tedge} {tcode})
XDRV_ENR  ENR  ENR_SRC  VDRV 0  sg13g2_buf_1
VQR   QR   0  PULSE(0 {vdd} 0.8n {tedge} {tedge} {0.4n-tedge} {tcode})
VAR   AR   0  PULSE({vdd} 0 1.3n {tedge} {tedge} {0.9n-tedge} {tcode})
VCKR  CKR  0  {vdd}
XENLR ENR QR CKR ENLR VDD 0       enlatch
XCIR  CODER0 CODER1 CODER2 CODER3 CODER4 CODER5 ENLR DR0 DR1 DR2 DR3 DR4 DR5 VDD 0  codein
XCVR  DR0 DR1 DR2 DR3 DR4 DR5 DBR0 DBR1 DBR2 DBR3 DBR4 DBR5 VDD 0  codeinv
XNR   AR ENLR DR0 DR1 DR2 DR3 DR4 DR5 DBR0 DBR1 DBR2 DBR3 DBR4 DBR5 R0R VDD 0  nand_en
XLR   R0R R1R DR0 DR1 DR2 DR3 DR4 DR5 DBR0 DBR1 DBR2 DBR3 DBR4 DBR5 VDD 0  dcell
XDIVR CKR ENLR QDR VDD 0          tspc_div2
XOUTR QR ENLR OUTR DIVR VDD 0     outdrv
CWENLR ENLR 0  10f
.ic v(enlr)=0

* ---- digital models and the stop ------------------------------------------------------------
* XSPICE's default delays of 1 ns would shift the windows: 1 ps
.model tobits   adc_bridge  in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model tovolts  dac_bridge  out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model dff      d_dff       clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
* the run stops once the count has reached 64
ASTOP  [r6]  [STOPV]  tovolts

* ---- run ---------------------------------------------------------------------------------
* As the stage bench: trapezoidal steps of at most 20 ps at reltol 1e-3, trtol 7. Against 10 ps
* steps at tt the latch's arcs move by 1.4 ps at most and the NAND's release by 1.1 ps, for 27
* CPU-s against 45 (model/stage_tables.py on both runs).
.options method=trap reltol=1e-3
.save v(enr) v(qr) v(enlr) v(r0r) v(stopv)
.tran 20p 1u
.control
set xtrtol=7
stop when v(stopv) > 0.6
run
wrdata enable.txt v(enr) v(qr) v(enlr) v(r0r)
.endc
