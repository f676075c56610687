* ==========================================================================================
* codein.spice    Code gates D = CODE AND EN, line drivers
* ==========================================================================================
.subckt codein CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 EN D0 D1 D2 D3 D4 D5 VDD VSS
* EN = 0 turns every code switch off (D = 0 here, DB = 1 through codeinv). Each line driver is
* sized to its load, five footer gates, one codeinv input and the wire (cgate.csv), for an RC
* of about 60 ps, so that D and DB settle within one stage delay of each other.

* ---- bit 0 -----------------------------------------------------------------------------
* NAND2 of the pin and EN, minimum: one small gate on the pin
XCNP0a  DN0   CODE0  VDD   VDD  sg13_lv_pmos  w=0.3u   l=0.13u
XCNP0b  DN0   EN     VDD   VDD  sg13_lv_pmos  w=0.3u   l=0.13u
XCNN0a  DN0   CODE0  CS0   VSS  sg13_lv_nmos  w=0.3u   l=0.13u
XCNN0b  CS0   EN     VSS   VSS  sg13_lv_nmos  w=0.3u   l=0.13u
* line driver: 40 fF of line load
XCDP0   D0    DN0    VDD   VDD  sg13_lv_pmos  w=1.7u   l=0.13u
XCDN0   D0    DN0    VSS   VSS  sg13_lv_nmos  w=0.85u  l=0.13u

* ---- bit 1 -----------------------------------------------------------------------------
* NAND2 of the pin and EN, minimum: one small gate on the pin
XCNP1a  DN1   CODE1  VDD   VDD  sg13_lv_pmos  w=0.3u   l=0.13u
XCNP1b  DN1   EN     VDD   VDD  sg13_lv_pmos  w=0.3u   l=0.13u
XCNN1a  DN1   CODE1  CS1   VSS  sg13_lv_nmos  w=0.3u   l=0.13u
XCNN1b  CS1   EN     VSS   VSS  sg13_lv_nmos  w=0.3u   l=0.13u
* line driver: 18 fF of line load
XCDP1   D1    DN1    VDD   VDD  sg13_lv_pmos  w=0.7u   l=0.13u
XCDN1   D1    DN1    VSS   VSS  sg13_lv_nmos  w=0.35u  l=0.13u

* ---- bit 2 -----------------------------------------------------------------------------
* NAND2 of the pin and EN, minimum: one small gate on the pin
XCNP2a  DN2   CODE2  VDD   VDD  sg13_lv_pmos  w=0.3u   l=0.13u
XCNP2b  DN2   EN     VDD   VDD  sg13_lv_pmos  w=0.3u   l=0.13u
XCNN2a  DN2   CODE2  CS2   VSS  sg13_lv_nmos  w=0.3u   l=0.13u
XCNN2b  CS2   EN     VSS   VSS  sg13_lv_nmos  w=0.3u   l=0.13u
* line driver: 13 fF of line load
XCDP2   D2    DN2    VDD   VDD  sg13_lv_pmos  w=0.6u   l=0.13u
XCDN2   D2    DN2    VSS   VSS  sg13_lv_nmos  w=0.3u   l=0.13u

* ---- bit 3 -----------------------------------------------------------------------------
* NAND2 of the pin and EN, minimum: one small gate on the pin
XCNP3a  DN3   CODE3  VDD   VDD  sg13_lv_pmos  w=0.3u   l=0.13u
XCNP3b  DN3   EN     VDD   VDD  sg13_lv_pmos  w=0.3u   l=0.13u
XCNN3a  DN3   CODE3  CS3   VSS  sg13_lv_nmos  w=0.3u   l=0.13u
XCNN3b  CS3   EN     VSS   VSS  sg13_lv_nmos  w=0.3u   l=0.13u
* line driver: 18 fF of line load
XCDP3   D3    DN3    VDD   VDD  sg13_lv_pmos  w=1.0u   l=0.13u
XCDN3   D3    DN3    VSS   VSS  sg13_lv_nmos  w=0.5u   l=0.13u

* ---- bit 4 -----------------------------------------------------------------------------
* NAND2 of the pin and EN, minimum: one small gate on the pin
XCNP4a  DN4   CODE4  VDD   VDD  sg13_lv_pmos  w=0.3u   l=0.13u
XCNP4b  DN4   EN     VDD   VDD  sg13_lv_pmos  w=0.3u   l=0.13u
XCNN4a  DN4   CODE4  CS4   VSS  sg13_lv_nmos  w=0.3u   l=0.13u
XCNN4b  CS4   EN     VSS   VSS  sg13_lv_nmos  w=0.3u   l=0.13u
* line driver: 31 fF of line load
XCDP4   D4    DN4    VDD   VDD  sg13_lv_pmos  w=1.3u   l=0.13u
XCDN4   D4    DN4    VSS   VSS  sg13_lv_nmos  w=0.65u  l=0.13u

* ---- bit 5 -----------------------------------------------------------------------------
* NAND2 of the pin and EN, minimum: one small gate on the pin
XCNP5a  DN5   CODE5  VDD   VDD  sg13_lv_pmos  w=0.3u   l=0.13u
XCNP5b  DN5   EN     VDD   VDD  sg13_lv_pmos  w=0.3u   l=0.13u
XCNN5a  DN5   CODE5  CS5   VSS  sg13_lv_nmos  w=0.3u   l=0.13u
XCNN5b  CS5   EN     VSS   VSS  sg13_lv_nmos  w=0.3u   l=0.13u
* line driver: 54 fF of line load
XCDP5   D5    DN5    VDD   VDD  sg13_lv_pmos  w=2.2u   l=0.13u
XCDN5   D5    DN5    VSS   VSS  sg13_lv_nmos  w=1.1u   l=0.13u
.ends codein
