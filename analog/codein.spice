* codein: the code buffers of the silringclockgen core. D[k] = CODE[k] AND EN, so that EN = 0 opens
* every code switch (D = 0, and DB = 1 through codeinv). Each line's last inverter is sized to its gate
* load (five footers' bit-k gates plus one codeinv input), so that D and DB settle within one stage
* delay of each other (review R1). CODE pins each see one small gate.
* Ports: CODE[5:0] EN D[5:0] VDD VSS
.subckt codein CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 EN D0 D1 D2 D3 D4 D5 VDD VSS
* bit 0: NAND2 of CODE0 and EN, minimum (it drives one inverter gate)
XCNP0a DN0 CODE0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCNP0b DN0 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCNN0a DN0 CODE0 CS0 VSS sg13_lv_nmos w=0.3u l=0.13u
XCNN0b CS0 EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* bit 0 line driver: line load 40 fF (5 footer gates + codeinv input + wire, cgate.csv): RC ~60 ps
XCDP0 D0 DN0 VDD VDD sg13_lv_pmos w=1.7u l=0.13u
XCDN0 D0 DN0 VSS VSS sg13_lv_nmos w=0.85u l=0.13u
* bit 1: NAND2 of CODE1 and EN, minimum (it drives one inverter gate)
XCNP1a DN1 CODE1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCNP1b DN1 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCNN1a DN1 CODE1 CS1 VSS sg13_lv_nmos w=0.3u l=0.13u
XCNN1b CS1 EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* bit 1 line driver: line load 18 fF (5 footer gates + codeinv input + wire, cgate.csv): RC ~60 ps
XCDP1 D1 DN1 VDD VDD sg13_lv_pmos w=0.7u l=0.13u
XCDN1 D1 DN1 VSS VSS sg13_lv_nmos w=0.35u l=0.13u
* bit 2: NAND2 of CODE2 and EN, minimum (it drives one inverter gate)
XCNP2a DN2 CODE2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCNP2b DN2 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCNN2a DN2 CODE2 CS2 VSS sg13_lv_nmos w=0.3u l=0.13u
XCNN2b CS2 EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* bit 2 line driver: line load 13 fF (5 footer gates + codeinv input + wire, cgate.csv): RC ~60 ps
XCDP2 D2 DN2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XCDN2 D2 DN2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* bit 3: NAND2 of CODE3 and EN, minimum (it drives one inverter gate)
XCNP3a DN3 CODE3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCNP3b DN3 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCNN3a DN3 CODE3 CS3 VSS sg13_lv_nmos w=0.3u l=0.13u
XCNN3b CS3 EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* bit 3 line driver: line load 18 fF (5 footer gates of 0.3/0.545 um + codeinv input + wire, cgate.csv):
* scaled 1.6x with the load from the first cut's 0.6/0.3 (RC ~60 ps)
XCDP3 D3 DN3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XCDN3 D3 DN3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* bit 4: NAND2 of CODE4 and EN, minimum (it drives one inverter gate)
XCNP4a DN4 CODE4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCNP4b DN4 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCNN4a DN4 CODE4 CS4 VSS sg13_lv_nmos w=0.3u l=0.13u
XCNN4b CS4 EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* bit 4 line driver: line load 31 fF (5 footer gates + codeinv input + wire, cgate.csv): RC ~60 ps
XCDP4 D4 DN4 VDD VDD sg13_lv_pmos w=1.3u l=0.13u
XCDN4 D4 DN4 VSS VSS sg13_lv_nmos w=0.65u l=0.13u
* bit 5: NAND2 of CODE5 and EN, minimum (it drives one inverter gate)
XCNP5a DN5 CODE5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCNP5b DN5 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCNN5a DN5 CODE5 CS5 VSS sg13_lv_nmos w=0.3u l=0.13u
XCNN5b CS5 EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* bit 5 line driver: line load 54 fF (5 footer gates + codeinv input + wire, cgate.csv): RC ~60 ps
XCDP5 D5 DN5 VDD VDD sg13_lv_pmos w=2.2u l=0.13u
XCDN5 D5 DN5 VSS VSS sg13_lv_nmos w=1.1u l=0.13u
.ends codein
