* codeinv: the six code inverters of the silringclockgen core, DB[k] = NOT D[k]; they drive the PMOS
* header gates, so both networks open together and f rises monotonically with the code. Each is
* sized to its line (five headers' bit-k gates) so that DB follows D within one stage delay (R1).
* Ports: D[5:0] DB[5:0] VDD VSS
.subckt codeinv D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 VDD VSS
* bit 0: line load 35 fF (5 header gates + wire, cgate.csv): RC ~60 ps, so DB follows D within a stage delay
XIP0 DB0 D0 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XIN0 DB0 D0 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
* bit 1: line load 16 fF (5 header gates + wire, cgate.csv): RC ~60 ps, so DB follows D within a stage delay
XIP1 DB1 D1 VDD VDD sg13_lv_pmos w=0.7u l=0.13u
XIN1 DB1 D1 VSS VSS sg13_lv_nmos w=0.35u l=0.13u
* bit 2: line load 12 fF (5 header gates + wire, cgate.csv): RC ~60 ps, so DB follows D within a stage delay
XIP2 DB2 D2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XIN2 DB2 D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* bit 3: line load 14 fF (5 header gates of 0.3/0.391 um + 8 fF wire, cgate.csv): scaled 1.4x with the load
* from the first cut's 0.6/0.3 (RC ~60 ps), so DB follows D within a stage delay
XIP3 DB3 D3 VDD VDD sg13_lv_pmos w=0.85u l=0.13u
XIN3 DB3 D3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
* bit 4: line load 17 fF (5 header gates of 0.6/0.321 um + 8 fF wire, cgate.csv): scaled 1.7x with the load
* (RC ~60 ps), so DB follows D within a stage delay
XIP4 DB4 D4 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XIN4 DB4 D4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* bit 5: line load 24 fF (5 header gates of 1.2/0.285 um + 8 fF wire, cgate.csv): scaled 2x with the load
* (RC ~60 ps), so DB follows D within a stage delay
XIP5 DB5 D5 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XIN5 DB5 D5 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends codeinv
