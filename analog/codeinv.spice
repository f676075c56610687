* ==========================================================================================
* codeinv.spice    Code inverters DB = NOT D for the headers
* ==========================================================================================
.subckt codeinv D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 VDD VSS
* Each inverter is sized to its line, five header gates and the wire (cgate.csv), for an RC of
* about 60 ps, so that DB follows D within one stage delay.

* bit 0: 35 fF of line load
XIP0    DB0   D0     VDD   VDD  sg13_lv_pmos  w=1.5u   l=0.13u
XIN0    DB0   D0     VSS   VSS  sg13_lv_nmos  w=0.75u  l=0.13u
* bit 1: 16 fF of line load
XIP1    DB1   D1     VDD   VDD  sg13_lv_pmos  w=0.7u   l=0.13u
XIN1    DB1   D1     VSS   VSS  sg13_lv_nmos  w=0.35u  l=0.13u
* bit 2: 12 fF of line load
XIP2    DB2   D2     VDD   VDD  sg13_lv_pmos  w=0.6u   l=0.13u
XIN2    DB2   D2     VSS   VSS  sg13_lv_nmos  w=0.3u   l=0.13u
* bit 3: 14 fF of line load
XIP3    DB3   D3     VDD   VDD  sg13_lv_pmos  w=0.85u  l=0.13u
XIN3    DB3   D3     VSS   VSS  sg13_lv_nmos  w=0.42u  l=0.13u
* bit 4: 17 fF of line load
XIP4    DB4   D4     VDD   VDD  sg13_lv_pmos  w=1.0u   l=0.13u
XIN4    DB4   D4     VSS   VSS  sg13_lv_nmos  w=0.5u   l=0.13u
* bit 5: 24 fF of line load
XIP5    DB5   D5     VDD   VDD  sg13_lv_pmos  w=1.2u   l=0.13u
XIN5    DB5   D5     VSS   VSS  sg13_lv_nmos  w=0.6u   l=0.13u
.ends codeinv
