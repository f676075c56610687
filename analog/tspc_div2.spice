* tspc_div2: true single-phase clocked divide-by-two (positive-edge TSPC flop with its QB fed back to D).
* Q toggles on every rising edge of CK. RB is an active-low asynchronous reset (RB = EN at the top level).
* Reset: RST (active high) comes from a small static release latch, RST = NOT(RB AND (CK OR A)), A = NOT(RST):
* it sets at once when RB falls and releases only while CK = 1, and its feedback resolves a marginal release.
* Reset state: RST = 1 pulls the precharge node Y low and opens its precharge path; Y = 0 turns the stage-3
* pull-up on, so QB = 1 statically; QB = D = 1 turns stage 1's NMOS on, so X = 0 statically; Q = 0.
* Every gate-driving node (X, Y, QB, Q, RST, A) is therefore driven in either CK state while RB = 0 (review R12),
* and with no fight: X = 0 keeps Y's pull-down off and Y = 0 keeps QB's pull-down off.
* First edge after RB rises: RST falls in the first CK-high phase with RB = 1 (a held state of the flop), Y then
* precharges in a full CK-low phase, and the next CK rising edge sets QB = 0: Q starts low and rises on the first
* CK rising edge that follows a CK-high phase with RB = 1 (at the top level RB rises with CK high: the next edge).
* Stack-internal nodes (between two series devices) drive no gate.
* Ports: CK (clock), RB (active-low reset), Q (CK / 2), VDD, VSS.
.subckt tspc_div2 CK RB Q VDD VSS
* release latch RST = NOT(RB AND (CK OR A)): static AOI, minimum devices; it drives RST's 1 fF of gate.
* An asynchronous release while CK runs gave runts on Q in a ~5 ps window before a CK rising edge
* (Y half precharged, QB stuck mid-rail); releasing only in CK-high phases moves the window to where it is harmless.
XPRR RST RB VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XPRC R1 CK VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XPRA RST A R1 VDD sg13_lv_pmos w=0.30u l=0.13u
XNRR RST RB R2 VSS sg13_lv_nmos w=0.30u l=0.13u
XNRC R2 CK VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XNRA R2 A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* feedback inverter A = NOT(RST): minimum, it loads only the latch
XPA A RST VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNA A RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* stage 1 (transparent while CK = 0): X = not D; D = QB (the feedback that makes the flop toggle)
XP1D X1 QB VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XP1C X CK X1 VDD sg13_lv_pmos w=0.60u l=0.13u
XN1D X QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* stage 2 (precharge on CK = 0, evaluate on CK = 1): the reset opens the pull-up and pulls Y low
XP2R Y1 RST VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XP2C Y CK Y1 VDD sg13_lv_pmos w=0.80u l=0.13u
XN2C Y CK Y2 VSS sg13_lv_nmos w=0.50u l=0.13u
XN2X Y2 X VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XN2R Y RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* stage 3 (transparent while CK = 1): QB = not Y
XP3Y QB Y VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XN3C QB CK Q3 VSS sg13_lv_nmos w=0.50u l=0.13u
XN3Y Q3 Y VSS VSS sg13_lv_nmos w=0.50u l=0.13u
* output inverter: Q = not QB, isolates the dynamic QB from the driver's input
XPQ Q QB VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XNQ Q QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends tspc_div2
