* ==========================================================================================
* outdrv.spice    Gated drivers of CLK_OUT and CKDIV
* ==========================================================================================
* CLK_OUT = CKDIV = Q AND ENL, each output a NOR of QN = not Q and ENB = not ENL. ENL changes
* only while Q is low, so the gate never cuts a pulse. The wide pull-ups sit behind one shared
* header on VDDO, off while ENL = 0, so that no wide PMOS leaks across the full supply.
.subckt outdrv Q ENL CLK_OUT CKDIV VDD VSS

* ---- enable inverter ----------------------------------------------------------------------
XPE   ENB   ENL  VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.13u
XNE   ENB   ENL  VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u

* ---- predriver ----------------------------------------------------------------------------
* a fifth of the CLK_OUT stage, fan-out about 5: more width only adds power
XPP   QN    Q    VDD   VDD  sg13_lv_pmos  w=0.60u  l=0.13u
XNP   QN    Q    VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u

* ---- shared header ------------------------------------------------------------------------
* Its gate never switches while running, so its width costs no switching power. 16 um, five
* times the pull-ups, keeps VDDO's sag small: CLK_OUT rises in 190 ps at 16 um, 250 ps at 6 um (tt).
XPEN  VDDO  ENB  VDD   VDD  sg13_lv_pmos  w=16.0u  l=0.13u  ng=4

* ---- CLK_OUT stage ------------------------------------------------------------------------
* PMOS width from power against edge (60 fF, 480 MHz ring at tt, rise at ss_hot):
* 2 / 3 / 4 / 6 um gave 30.1 / 31.7 / 33.2 / 36.1 uW and 388 / 291 / 241 / 189 ps; 3 um taken.
* NMOS 0.4 times the PMOS for equal edges; two fingers halve the drain junction on CLK_OUT.
XPO   CLK_OUT  QN   VDDO  VDD  sg13_lv_pmos  w=3.0u   l=0.13u  ng=2
XNO   CLK_OUT  QN   VSS   VSS  sg13_lv_nmos  w=1.2u   l=0.13u  ng=2
* holds CLK_OUT low while ENL = 0, minimum
XNOH  CLK_OUT  ENB  VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u

* ---- CKDIV stage --------------------------------------------------------------------------
* A third of CLK_OUT's widths for a quarter of its load (15 fF), so the counter's clock pin
* gets sharper edges than the pad: 0.6 um rose in 346 ps at ss_hot, slower than CLK_OUT.
XPD   CKDIV    QN   VDDO  VDD  sg13_lv_pmos  w=1.00u  l=0.13u
XND   CKDIV    QN   VSS   VSS  sg13_lv_nmos  w=0.40u  l=0.13u
XNDH  CKDIV    ENB  VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u

* ---- estimated wire loads -----------------------------------------------------------------
* Estimates until the block is drawn, at about 0.2 fF a um.
* QN to both output stages, about 10 um
CWQN   QN    VSS  2f
* VDDO, a wide strap under the output stages, about 10 um
CWVDDO VDDO  VSS  3f
* ENB to the header and both hold-low devices, about 10 um
CWENB  ENB   VSS  2f
.ends outdrv
