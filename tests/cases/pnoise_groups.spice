* ==========================================================================================
* pnoise_groups.spice    A reduced macro for the noise-group test
* ==========================================================================================
* One stage of an extracted-style core (flat, x1/n written x1_n), the NAND's pull-down and
* a code inverter, and a clock buffer, for tests/test_pnoise.py.
.subckt silringclockgen EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CLK_OUT CKDIV VDD VSS
XCORE EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TAP VDD VSS ring_core
XBUF TAP CK VDD VSS clkbuf
.ends silringclockgen
.subckt ring_core EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TAP VDD VSS
X0 r1 r0 xd1_vp VDD sg13_lv_pmos w=2u l=0.13u
X1 r1 r0 xd1_a VSS sg13_lv_nmos w=1.5u l=0.13u
X2 r1 VSS r0 VSS sg13_lv_nmos w=0.15u l=0.13u
X3 xd1_vp db0 VDD VDD sg13_lv_pmos w=0.15u l=3.86u
X4 xd1_vp VSS VDD VDD sg13_lv_pmos w=0.6u l=0.235u
X5 xd1_a d5 VSS VSS sg13_lv_nmos w=1.2u l=0.73u
X6 xnand_nm TAP xnand_af VSS sg13_lv_nmos w=3u l=0.13u
X7 xnand_af d0 VSS VSS sg13_lv_nmos w=0.15u l=3.835u
X8 db1 d1 VSS VSS sg13_lv_nmos w=0.35u l=0.13u
.ends ring_core
.subckt clkbuf TAP CK VDD VSS
XP1 CKB TAP VDD VDD sg13_lv_pmos w=0.30u l=0.13u
.ends clkbuf
