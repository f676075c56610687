* stage_start: the ring's first cycle after ENL rises, at code 0 and at each bit alone
* ==========================================================================================
* stage_start.sp    Start replica: EN to the tap's first rise, the code lines opening with ENL
* ==========================================================================================
.include ../analog/silringclockgen.spice
.param vdd=1.2

* ---- supplies ----------------------------------------------------------------------------
VDD   VDD   0  {vdd}
* the pin drivers' own supply, as in the harness
VDRV  VDRV  0  {vdd}

* ---- start replica -----------------------------------------------------------------------
* An enable latch on a ring core of its own (the drawn core, extracted), with the clock buffer on
* its tap, the divider's reset, the output gate and the wire on ENL, as in the macro. The code
* lines D = CODE.ENL and DB come up with ENL, so the ring's first cycle runs while the networks
* are still opening; the settled delays of the chain do not see it. In each window of tcode EN
* rises while Q is low and CK high, and the ring starts from rest; Q rises and EN falls before the
* tap's first rise, which lets Q fall, so that the latch takes EN low and the ring comes to rest
* before the next window. stage_tables.py reads, in each window, the time from EN's rise to the
* tap's first rise. Seven windows: code 0, then each bit alone (2^k in window k + 1), from which
* stage_tables.py takes each bit's opening time; a window for each of the 64 codes cost 166 CPU-s
* at tt (10 ns windows), and the bits' sum gives every code's start within 0.023 ns of it there.
* tcode holds code 0's start and rest at the slow corners (ring period 5.2 ns at ss_hot).
.param tcode=10n tedge=20p
* the code: 0 in the first window, then each bit alone, 2^k in window k + 1
VCODE0 CODER0_SRC 0 PULSE(0 {vdd} {1*tcode} {tedge} {tedge} {tcode-tedge} {100*tcode})
VCODE1 CODER1_SRC 0 PULSE(0 {vdd} {2*tcode} {tedge} {tedge} {tcode-tedge} {100*tcode})
VCODE2 CODER2_SRC 0 PULSE(0 {vdd} {3*tcode} {tedge} {tedge} {tcode-tedge} {100*tcode})
VCODE3 CODER3_SRC 0 PULSE(0 {vdd} {4*tcode} {tedge} {tedge} {tcode-tedge} {100*tcode})
VCODE4 CODER4_SRC 0 PULSE(0 {vdd} {5*tcode} {tedge} {tedge} {tcode-tedge} {100*tcode})
VCODE5 CODER5_SRC 0 PULSE(0 {vdd} {6*tcode} {tedge} {tedge} {tcode-tedge} {100*tcode})
XDRV_R0  CODER0  CODER0_SRC  VDRV 0  sg13g2_buf_1
XDRV_R1  CODER1  CODER1_SRC  VDRV 0  sg13g2_buf_1
XDRV_R2  CODER2  CODER2_SRC  VDRV 0  sg13g2_buf_1
XDRV_R3  CODER3  CODER3_SRC  VDRV 0  sg13g2_buf_1
XDRV_R4  CODER4  CODER4_SRC  VDRV 0  sg13g2_buf_1
XDRV_R5  CODER5  CODER5_SRC  VDRV 0  sg13g2_buf_1
* EN high from 0.1 ns to 0.9 ns of each window
VENR  ENR_SRC 0  PULSE(0 {vdd} 0.1n {tedge} {tedge} {0.8n-tedge} {tcode})
XDRV_ENR  ENR  ENR_SRC  VDRV 0  sg13g2_buf_1
* Q: set at 0.7 ns, after ENL has risen (0.53 ns at ss_hot) and before the tap's first rise (about
* 1.2 ns at ff_cold, code 63); cleared 0.1 ns after the tap's first rise
VQSET  QSET  0  PULSE(0 {vdd} 0.7n {tedge} {tedge} {0.05n} {tcode})
AQSET  [QSET TAPR]  [qset_d tapr_d]  tobits
AQR    zero  tapr_d  qset_d  null  qr_d  qr_n  qdff
AZERO  zero  low
AQRV   [qr_d]  [QR]  toq
VCKR  CKR  0  {vdd}
XENLR ENR QR CKR ENLR VDD 0       enlatch
XRCR  ENLR CODER0 CODER1 CODER2 CODER3 CODER4 CODER5 TAPR VDD 0  ring_core
XBUFR TAPR CKBR VDD 0             clkbuf
XDIVR CKR ENLR QDR VDD 0          tspc_div2
XOUTR QR ENLR OUTR DIVR VDD 0     outdrv
CWTAPR TAPR 0  2f
CWCKR  CKBR 0  3f
CWENLR ENLR 0  10f
.ic v(enlr)=0

* ---- digital models ----------------------------------------------------------------------
* XSPICE's default delays of 1 ns would shift the windows: 1 ps; Q falls 0.1 ns after the tap's rise
.model tobits   adc_bridge  in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model qdff     d_dff       clk_delay=100p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model low      d_pulldown
.model toq      dac_bridge  out_low=0 out_high={vdd} t_rise={tedge} t_fall={tedge}
* ---- run ---------------------------------------------------------------------------------
* As the stage bench: trapezoidal steps of at most 20 ps at reltol 1e-3, trtol 7; seven windows of
* tcode. Against 10 ps steps at tt every code's start excess moves by 2.1 ps at most, for 12 CPU-s
* against 24 (model/stage_tables.py on both runs).
.options method=trap reltol=1e-3
.save v(enr) v(enlr) v(tapr)
.tran 20p 70n
.control
set xtrtol=7
run
wrdata start.txt v(enr) v(enlr) v(tapr)
.endc
