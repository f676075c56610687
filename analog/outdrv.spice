* outdrv: output drivers for CLK_OUT (pad plus route, 60 fF) and CKDIV (counter clock pin, 15 fF).
* CLK_OUT = CKDIV = Q AND EN: a predriver inverter makes QN = not Q, and each output is NOR(QN, ENB).
* The wide pull-ups of both NORs sit behind one shared header PEN (gate ENB) on the virtual rail VDDO,
* so that while EN = 0 the wide PMOS is stacked behind an off device (review R6); the ENB NMOS of each
* NOR holds its output low whatever Q does (defined levels while disabled).
* Ports: Q (divider output), EN (1 = run), CLK_OUT, CKDIV, VDD, VSS.
.subckt outdrv Q EN CLK_OUT CKDIV VDD VSS
* enable inverter ENB = not EN: static, minimum size
XPE ENB EN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNE ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* predriver QN = not Q: a fifth of the CLK_OUT stage (fan-out about 5: more width here only adds power)
XPP QN Q VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XNP QN Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* shared EN header: its gate never switches, so its width costs no switching power; 16 um (5x the pull-ups)
* keeps VDDO's sag small (CLK_OUT rise 190 ps at 16 um vs 250 ps at 6 um, tt); four fingers
XPEN VDDO ENB VDD VDD sg13_lv_pmos w=16.0u l=0.13u ng=4
* CLK_OUT stage: width set by power against edge (sweep, 60 fF, tt 480 MHz CK / ss_hot):
* PMOS 2 / 3 / 4 / 6 um -> 30.1 / 31.7 / 33.2 / 36.1 uW and rise 388 / 291 / 241 / 189 ps at ss_hot; 3 um chosen
* (the load alone is 25.9 uW: every um of final stage adds about 2 fF of switched gate)
* NMOS 0.4x the PMOS for equal rise and fall; two fingers halve the drain junction on CLK_OUT
XPO CLK_OUT QN VDDO VDD sg13_lv_pmos w=3.0u l=0.13u ng=2
XNO CLK_OUT QN VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=2
* hold-low device: only has to hold a defined low level while EN = 0, minimum size
XNOH CLK_OUT ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* CKDIV stage: a third of CLK_OUT's widths for a quarter of its load (15 fF): the counter's clock pin gets
* sharper edges than the pad (0.6 um gave 346 ps rise at ss_hot, slower than CLK_OUT)
XPD CKDIV QN VDDO VDD sg13_lv_pmos w=1.00u l=0.13u
XND CKDIV QN VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XNDH CKDIV ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends outdrv
