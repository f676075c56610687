* enstep: EN stepped in 5 ps steps across the enable latch's decision, on the clock path alone
* ==========================================================================================
* enstep.sp    EN stepped across the enable latch, clock path alone
* ==========================================================================================
.include clock_path.spice
.param vdd=1.2 code=63

* ---- corner tables -----------------------------------------------------------------------
* Each table holds tt, ss_hot, ss_cold, ff_cold and ff_hot, picked by the supply and the
* temperature while the run goes, since a .param cannot read the temperature.
.func pick(tt,ss_hot,ss_cold,ff_cold,ff_hot) {vdd < 1.14 ? (temper > 42 ? ss_hot : ss_cold) : (vdd > 1.26 ? (temper > 42 ? ff_hot : ff_cold) : tt)}
.func edge(x) {0.5*(1 + tanh(x/36p))}
* Ring periods at codes 0 and 63: one over the ends bench's f_code0 and f_code63 in the CI run
* of commit 39a59e1 (doc/runs/silringclockgen_values.csv, extracted ring core).
.param per_tt={code == 0 ? 3.34909n : 1.17862n} per_sh={code == 0 ? 5.20581n : 1.87197n}
+ per_sc={code == 0 ? 5.04106n : 1.76505n} per_fc={code == 0 ? 2.39102n : 0.82877n}
+ per_fh={code == 0 ? 2.68289n : 0.93713n}
* Delays from the sources' 50 % crossings: CK_SRC's fall to CK's fall (dck), CK_SRC's rise to
* Q's rise (dq), EN_SRC to the EN pin rising and falling (enr, enf). From the reference line of
* scripts/enstep.py (signoff sim ... enstep --corner CORNER --samples 0), moved by the mean
* offset error of each group of cases (ss_hot and ss_cold at codes 0 and 63, tt at code 63); the
* ff values come from runs of twelve cases only. scripts/enstep.py fails any case whose EN lands
* more than 2.5 ps from its nominal offset, and prints the errors by which to move these.
.param dck_tt=162.2p dck_sh=267.8p dck_sc=269.7p dck_fc=134.0p dck_fh=134.5p
.param dq_tt=259.8p dq_sh=423.8p dq_sc=422.8p dq_fc=206.1p dq_fh=215.2p
.param enr_tt=55.2p enr_sh=92.4p enr_sc=93.9p enr_fc=41.7p enr_fh=41.9p
.param enf_tt=58.5p enf_sh=97.5p enf_sc=99.8p enf_fc=42.7p enf_fh=43.1p
* The ring core's EN input, charge over swing up to 95 % of VDD (the same reference line), at
* codes 0 and 63
.param core_tt={code == 0 ? 18.3f : 21.0f} core_sh={code == 0 ? 19.4f : 20.0f} core_sc={code == 0 ? 19.8f : 20.4f}
+ core_fc={code == 0 ? 20.2f : 20.9f} core_fh={code == 0 ? 18.6f : 19.2f}
* The landmarks: the CK fall that closes the latch's window two ring periods after the first
* fall at ta, and the Q rise half a period later. early moves both windows earlier, to step
* across the latch's own decision, which comes before both landmarks (doc/sizing.md).
.param ta=1n early=0
.param lead={early}
.param lc_tt={ta+2*per_tt+dck_tt-lead} lc_sh={ta+2*per_sh+dck_sh-lead} lc_sc={ta+2*per_sc+dck_sc-lead}
+ lc_fc={ta+2*per_fc+dck_fc-lead} lc_fh={ta+2*per_fh+dck_fh-lead}
.param lq_tt={ta+2.5*per_tt+dq_tt-lead} lq_sh={ta+2.5*per_sh+dq_sh-lead} lq_sc={ta+2.5*per_sc+dq_sc-lead}
+ lq_fc={ta+2.5*per_fc+dq_fc-lead} lq_fh={ta+2.5*per_fh+dq_fh-lead}

* ---- clock -------------------------------------------------------------------------------
* The ring's tap at the corner's period, half high, 50 ps edges, high until its first fall at
* ta; tanh edges set no breakpoints, so that 328 EN edges do not force the time step down.
.param tend={code == 0 ? 31n : 12.5n} tmax=20p
VDD   VDD     0  {vdd}
VDRV  VDRV    0  {vdd}
BCK   CK_SRC  0  V = {vdd} * (time < ta - pick(per_tt,per_sh,per_sc,per_fc,per_fh)/4 ? 1 : 0.5*(1 - tanh(pick(per_tt,per_sh,per_sc,per_fc,per_fh)/143p * sin(6.2831853*(time - ta)/pick(per_tt,per_sh,per_sc,per_fc,per_fh)))))

* ---- one case ----------------------------------------------------------------------------
* The kit buffer drives the clock buffer's input as the ring's tap does, so that CK's edges
* are clkbuf's own into the macro's CK load. EN comes through the kit buffer from an edge of
* 80 ps (10-90 %) whose 50 % crossing reaches the pin off seconds from the landmark (kind 0:
* CK's fall, kind 1: Q's rise), falling (rise = 0, after a start at 0.1 ns) or rising (rise = 1).
* Everything starts stopped, CK high, EN low: the operating point is unique.
.subckt enstep_case CK_SRC VDD VDRV VSS off=0 kind=0 rise=0 hold=0
XCKD   TAP  CK_SRC  VDRV VSS                 sg13g2_buf_1
XP     TAP  EN  ENL  CLK_OUT  CKDIV  VDD VSS  clock_path
* the ring core's EN input: 50 fF whose far plate follows ENL, so that ENL sees the corner's core_*
CCORE  ENL  FAR  50f
BFAR   FAR  VSS  V = v(ENL) * (1 - pick(core_tt,core_sh,core_sc,core_fc,core_fh)/50f)
* pad input and route; the counter's clock pin
CPAD   CLK_OUT  VSS  60f
CCKD   CKDIV    VSS  15f
BEN    EN_SRC   VSS  V = {vdd} * ({rise} * edge(time - ({kind} ? pick(lq_tt,lq_sh,lq_sc,lq_fc,lq_fh) : pick(lc_tt,lc_sh,lc_sc,lc_fc,lc_fh)) - {off} + pick(enr_tt,enr_sh,enr_sc,enr_fc,enr_fh))
+                     + (1 - {rise}) * (edge(time - 0.1n) - (1 - {hold}) * edge(time - ({kind} ? pick(lq_tt,lq_sh,lq_sc,lq_fc,lq_fh) : pick(lc_tt,lc_sh,lc_sc,lc_fc,lc_fh)) - {off} + pick(enf_tt,enf_sh,enf_sc,enf_fc,enf_fh))))
XEND   EN  EN_SRC  VDRV VSS                  sg13g2_buf_1
.ends enstep_case

* ---- reference ---------------------------------------------------------------------------
* starts at 0.1 ns and runs throughout: its CK falls and Q rises are the landmarks
XREF       CK_SRC VDD VDRV 0  enstep_case  hold=1

* ---- EN's delay and the ring core's EN input ---------------------------------------------
* EN's kit buffer into an enable latch held open (Q low, CK high), whose ENL drives a ring core
* at the run's code; EN high from 0.1 to 0.9 ns
BENR   ENR_SRC  0  V = {vdd} * (edge(time - 0.1n) - edge(time - 0.9n))
XENRD  ENR  ENR_SRC  VDRV 0                  sg13g2_buf_1
XENRL  ENR  0  VDD  ENRL  VDD 0              enlatch
VMC    ENRL  CORE_EN  0
XCORE  CORE_EN CODE0_SRC CODE1_SRC CODE2_SRC CODE3_SRC CODE4_SRC CODE5_SRC CORE_TAP VDD 0  ring_core
* the clock buffer and the wire on the core's tap, as in the macro
XCBUF  CORE_TAP  CORE_CK  VDD 0              clkbuf
CCTAP  CORE_TAP  0  2f
.include code_dc.spice

* ---- cases -------------------------------------------------------------------------------
* XF: EN falls, XR: EN rises; _C: around CK's fall, _Q: around Q's rise; M100 = -100 ps
XFC_M100   CK_SRC VDD VDRV 0  enstep_case  off=-100p kind=0 rise=0
XFC_M095   CK_SRC VDD VDRV 0  enstep_case  off=-95p kind=0 rise=0
XFC_M090   CK_SRC VDD VDRV 0  enstep_case  off=-90p kind=0 rise=0
XFC_M085   CK_SRC VDD VDRV 0  enstep_case  off=-85p kind=0 rise=0
XFC_M080   CK_SRC VDD VDRV 0  enstep_case  off=-80p kind=0 rise=0
XFC_M075   CK_SRC VDD VDRV 0  enstep_case  off=-75p kind=0 rise=0
XFC_M070   CK_SRC VDD VDRV 0  enstep_case  off=-70p kind=0 rise=0
XFC_M065   CK_SRC VDD VDRV 0  enstep_case  off=-65p kind=0 rise=0
XFC_M060   CK_SRC VDD VDRV 0  enstep_case  off=-60p kind=0 rise=0
XFC_M055   CK_SRC VDD VDRV 0  enstep_case  off=-55p kind=0 rise=0
XFC_M050   CK_SRC VDD VDRV 0  enstep_case  off=-50p kind=0 rise=0
XFC_M045   CK_SRC VDD VDRV 0  enstep_case  off=-45p kind=0 rise=0
XFC_M040   CK_SRC VDD VDRV 0  enstep_case  off=-40p kind=0 rise=0
XFC_M035   CK_SRC VDD VDRV 0  enstep_case  off=-35p kind=0 rise=0
XFC_M030   CK_SRC VDD VDRV 0  enstep_case  off=-30p kind=0 rise=0
XFC_M025   CK_SRC VDD VDRV 0  enstep_case  off=-25p kind=0 rise=0
XFC_M020   CK_SRC VDD VDRV 0  enstep_case  off=-20p kind=0 rise=0
XFC_M015   CK_SRC VDD VDRV 0  enstep_case  off=-15p kind=0 rise=0
XFC_M010   CK_SRC VDD VDRV 0  enstep_case  off=-10p kind=0 rise=0
XFC_M005   CK_SRC VDD VDRV 0  enstep_case  off=-5p kind=0 rise=0
XFC_Z000   CK_SRC VDD VDRV 0  enstep_case  off=0p kind=0 rise=0
XFC_P005   CK_SRC VDD VDRV 0  enstep_case  off=5p kind=0 rise=0
XFC_P010   CK_SRC VDD VDRV 0  enstep_case  off=10p kind=0 rise=0
XFC_P015   CK_SRC VDD VDRV 0  enstep_case  off=15p kind=0 rise=0
XFC_P020   CK_SRC VDD VDRV 0  enstep_case  off=20p kind=0 rise=0
XFC_P025   CK_SRC VDD VDRV 0  enstep_case  off=25p kind=0 rise=0
XFC_P030   CK_SRC VDD VDRV 0  enstep_case  off=30p kind=0 rise=0
XFC_P035   CK_SRC VDD VDRV 0  enstep_case  off=35p kind=0 rise=0
XFC_P040   CK_SRC VDD VDRV 0  enstep_case  off=40p kind=0 rise=0
XFC_P045   CK_SRC VDD VDRV 0  enstep_case  off=45p kind=0 rise=0
XFC_P050   CK_SRC VDD VDRV 0  enstep_case  off=50p kind=0 rise=0
XFC_P055   CK_SRC VDD VDRV 0  enstep_case  off=55p kind=0 rise=0
XFC_P060   CK_SRC VDD VDRV 0  enstep_case  off=60p kind=0 rise=0
XFC_P065   CK_SRC VDD VDRV 0  enstep_case  off=65p kind=0 rise=0
XFC_P070   CK_SRC VDD VDRV 0  enstep_case  off=70p kind=0 rise=0
XFC_P075   CK_SRC VDD VDRV 0  enstep_case  off=75p kind=0 rise=0
XFC_P080   CK_SRC VDD VDRV 0  enstep_case  off=80p kind=0 rise=0
XFC_P085   CK_SRC VDD VDRV 0  enstep_case  off=85p kind=0 rise=0
XFC_P090   CK_SRC VDD VDRV 0  enstep_case  off=90p kind=0 rise=0
XFC_P095   CK_SRC VDD VDRV 0  enstep_case  off=95p kind=0 rise=0
XFC_P100   CK_SRC VDD VDRV 0  enstep_case  off=100p kind=0 rise=0

XFQ_M100   CK_SRC VDD VDRV 0  enstep_case  off=-100p kind=1 rise=0
XFQ_M095   CK_SRC VDD VDRV 0  enstep_case  off=-95p kind=1 rise=0
XFQ_M090   CK_SRC VDD VDRV 0  enstep_case  off=-90p kind=1 rise=0
XFQ_M085   CK_SRC VDD VDRV 0  enstep_case  off=-85p kind=1 rise=0
XFQ_M080   CK_SRC VDD VDRV 0  enstep_case  off=-80p kind=1 rise=0
XFQ_M075   CK_SRC VDD VDRV 0  enstep_case  off=-75p kind=1 rise=0
XFQ_M070   CK_SRC VDD VDRV 0  enstep_case  off=-70p kind=1 rise=0
XFQ_M065   CK_SRC VDD VDRV 0  enstep_case  off=-65p kind=1 rise=0
XFQ_M060   CK_SRC VDD VDRV 0  enstep_case  off=-60p kind=1 rise=0
XFQ_M055   CK_SRC VDD VDRV 0  enstep_case  off=-55p kind=1 rise=0
XFQ_M050   CK_SRC VDD VDRV 0  enstep_case  off=-50p kind=1 rise=0
XFQ_M045   CK_SRC VDD VDRV 0  enstep_case  off=-45p kind=1 rise=0
XFQ_M040   CK_SRC VDD VDRV 0  enstep_case  off=-40p kind=1 rise=0
XFQ_M035   CK_SRC VDD VDRV 0  enstep_case  off=-35p kind=1 rise=0
XFQ_M030   CK_SRC VDD VDRV 0  enstep_case  off=-30p kind=1 rise=0
XFQ_M025   CK_SRC VDD VDRV 0  enstep_case  off=-25p kind=1 rise=0
XFQ_M020   CK_SRC VDD VDRV 0  enstep_case  off=-20p kind=1 rise=0
XFQ_M015   CK_SRC VDD VDRV 0  enstep_case  off=-15p kind=1 rise=0
XFQ_M010   CK_SRC VDD VDRV 0  enstep_case  off=-10p kind=1 rise=0
XFQ_M005   CK_SRC VDD VDRV 0  enstep_case  off=-5p kind=1 rise=0
XFQ_Z000   CK_SRC VDD VDRV 0  enstep_case  off=0p kind=1 rise=0
XFQ_P005   CK_SRC VDD VDRV 0  enstep_case  off=5p kind=1 rise=0
XFQ_P010   CK_SRC VDD VDRV 0  enstep_case  off=10p kind=1 rise=0
XFQ_P015   CK_SRC VDD VDRV 0  enstep_case  off=15p kind=1 rise=0
XFQ_P020   CK_SRC VDD VDRV 0  enstep_case  off=20p kind=1 rise=0
XFQ_P025   CK_SRC VDD VDRV 0  enstep_case  off=25p kind=1 rise=0
XFQ_P030   CK_SRC VDD VDRV 0  enstep_case  off=30p kind=1 rise=0
XFQ_P035   CK_SRC VDD VDRV 0  enstep_case  off=35p kind=1 rise=0
XFQ_P040   CK_SRC VDD VDRV 0  enstep_case  off=40p kind=1 rise=0
XFQ_P045   CK_SRC VDD VDRV 0  enstep_case  off=45p kind=1 rise=0
XFQ_P050   CK_SRC VDD VDRV 0  enstep_case  off=50p kind=1 rise=0
XFQ_P055   CK_SRC VDD VDRV 0  enstep_case  off=55p kind=1 rise=0
XFQ_P060   CK_SRC VDD VDRV 0  enstep_case  off=60p kind=1 rise=0
XFQ_P065   CK_SRC VDD VDRV 0  enstep_case  off=65p kind=1 rise=0
XFQ_P070   CK_SRC VDD VDRV 0  enstep_case  off=70p kind=1 rise=0
XFQ_P075   CK_SRC VDD VDRV 0  enstep_case  off=75p kind=1 rise=0
XFQ_P080   CK_SRC VDD VDRV 0  enstep_case  off=80p kind=1 rise=0
XFQ_P085   CK_SRC VDD VDRV 0  enstep_case  off=85p kind=1 rise=0
XFQ_P090   CK_SRC VDD VDRV 0  enstep_case  off=90p kind=1 rise=0
XFQ_P095   CK_SRC VDD VDRV 0  enstep_case  off=95p kind=1 rise=0
XFQ_P100   CK_SRC VDD VDRV 0  enstep_case  off=100p kind=1 rise=0

XRC_M100   CK_SRC VDD VDRV 0  enstep_case  off=-100p kind=0 rise=1
XRC_M095   CK_SRC VDD VDRV 0  enstep_case  off=-95p kind=0 rise=1
XRC_M090   CK_SRC VDD VDRV 0  enstep_case  off=-90p kind=0 rise=1
XRC_M085   CK_SRC VDD VDRV 0  enstep_case  off=-85p kind=0 rise=1
XRC_M080   CK_SRC VDD VDRV 0  enstep_case  off=-80p kind=0 rise=1
XRC_M075   CK_SRC VDD VDRV 0  enstep_case  off=-75p kind=0 rise=1
XRC_M070   CK_SRC VDD VDRV 0  enstep_case  off=-70p kind=0 rise=1
XRC_M065   CK_SRC VDD VDRV 0  enstep_case  off=-65p kind=0 rise=1
XRC_M060   CK_SRC VDD VDRV 0  enstep_case  off=-60p kind=0 rise=1
XRC_M055   CK_SRC VDD VDRV 0  enstep_case  off=-55p kind=0 rise=1
XRC_M050   CK_SRC VDD VDRV 0  enstep_case  off=-50p kind=0 rise=1
XRC_M045   CK_SRC VDD VDRV 0  enstep_case  off=-45p kind=0 rise=1
XRC_M040   CK_SRC VDD VDRV 0  enstep_case  off=-40p kind=0 rise=1
XRC_M035   CK_SRC VDD VDRV 0  enstep_case  off=-35p kind=0 rise=1
XRC_M030   CK_SRC VDD VDRV 0  enstep_case  off=-30p kind=0 rise=1
XRC_M025   CK_SRC VDD VDRV 0  enstep_case  off=-25p kind=0 rise=1
XRC_M020   CK_SRC VDD VDRV 0  enstep_case  off=-20p kind=0 rise=1
XRC_M015   CK_SRC VDD VDRV 0  enstep_case  off=-15p kind=0 rise=1
XRC_M010   CK_SRC VDD VDRV 0  enstep_case  off=-10p kind=0 rise=1
XRC_M005   CK_SRC VDD VDRV 0  enstep_case  off=-5p kind=0 rise=1
XRC_Z000   CK_SRC VDD VDRV 0  enstep_case  off=0p kind=0 rise=1
XRC_P005   CK_SRC VDD VDRV 0  enstep_case  off=5p kind=0 rise=1
XRC_P010   CK_SRC VDD VDRV 0  enstep_case  off=10p kind=0 rise=1
XRC_P015   CK_SRC VDD VDRV 0  enstep_case  off=15p kind=0 rise=1
XRC_P020   CK_SRC VDD VDRV 0  enstep_case  off=20p kind=0 rise=1
XRC_P025   CK_SRC VDD VDRV 0  enstep_case  off=25p kind=0 rise=1
XRC_P030   CK_SRC VDD VDRV 0  enstep_case  off=30p kind=0 rise=1
XRC_P035   CK_SRC VDD VDRV 0  enstep_case  off=35p kind=0 rise=1
XRC_P040   CK_SRC VDD VDRV 0  enstep_case  off=40p kind=0 rise=1
XRC_P045   CK_SRC VDD VDRV 0  enstep_case  off=45p kind=0 rise=1
XRC_P050   CK_SRC VDD VDRV 0  enstep_case  off=50p kind=0 rise=1
XRC_P055   CK_SRC VDD VDRV 0  enstep_case  off=55p kind=0 rise=1
XRC_P060   CK_SRC VDD VDRV 0  enstep_case  off=60p kind=0 rise=1
XRC_P065   CK_SRC VDD VDRV 0  enstep_case  off=65p kind=0 rise=1
XRC_P070   CK_SRC VDD VDRV 0  enstep_case  off=70p kind=0 rise=1
XRC_P075   CK_SRC VDD VDRV 0  enstep_case  off=75p kind=0 rise=1
XRC_P080   CK_SRC VDD VDRV 0  enstep_case  off=80p kind=0 rise=1
XRC_P085   CK_SRC VDD VDRV 0  enstep_case  off=85p kind=0 rise=1
XRC_P090   CK_SRC VDD VDRV 0  enstep_case  off=90p kind=0 rise=1
XRC_P095   CK_SRC VDD VDRV 0  enstep_case  off=95p kind=0 rise=1
XRC_P100   CK_SRC VDD VDRV 0  enstep_case  off=100p kind=0 rise=1

XRQ_M100   CK_SRC VDD VDRV 0  enstep_case  off=-100p kind=1 rise=1
XRQ_M095   CK_SRC VDD VDRV 0  enstep_case  off=-95p kind=1 rise=1
XRQ_M090   CK_SRC VDD VDRV 0  enstep_case  off=-90p kind=1 rise=1
XRQ_M085   CK_SRC VDD VDRV 0  enstep_case  off=-85p kind=1 rise=1
XRQ_M080   CK_SRC VDD VDRV 0  enstep_case  off=-80p kind=1 rise=1
XRQ_M075   CK_SRC VDD VDRV 0  enstep_case  off=-75p kind=1 rise=1
XRQ_M070   CK_SRC VDD VDRV 0  enstep_case  off=-70p kind=1 rise=1
XRQ_M065   CK_SRC VDD VDRV 0  enstep_case  off=-65p kind=1 rise=1
XRQ_M060   CK_SRC VDD VDRV 0  enstep_case  off=-60p kind=1 rise=1
XRQ_M055   CK_SRC VDD VDRV 0  enstep_case  off=-55p kind=1 rise=1
XRQ_M050   CK_SRC VDD VDRV 0  enstep_case  off=-50p kind=1 rise=1
XRQ_M045   CK_SRC VDD VDRV 0  enstep_case  off=-45p kind=1 rise=1
XRQ_M040   CK_SRC VDD VDRV 0  enstep_case  off=-40p kind=1 rise=1
XRQ_M035   CK_SRC VDD VDRV 0  enstep_case  off=-35p kind=1 rise=1
XRQ_M030   CK_SRC VDD VDRV 0  enstep_case  off=-30p kind=1 rise=1
XRQ_M025   CK_SRC VDD VDRV 0  enstep_case  off=-25p kind=1 rise=1
XRQ_M020   CK_SRC VDD VDRV 0  enstep_case  off=-20p kind=1 rise=1
XRQ_M015   CK_SRC VDD VDRV 0  enstep_case  off=-15p kind=1 rise=1
XRQ_M010   CK_SRC VDD VDRV 0  enstep_case  off=-10p kind=1 rise=1
XRQ_M005   CK_SRC VDD VDRV 0  enstep_case  off=-5p kind=1 rise=1
XRQ_Z000   CK_SRC VDD VDRV 0  enstep_case  off=0p kind=1 rise=1
XRQ_P005   CK_SRC VDD VDRV 0  enstep_case  off=5p kind=1 rise=1
XRQ_P010   CK_SRC VDD VDRV 0  enstep_case  off=10p kind=1 rise=1
XRQ_P015   CK_SRC VDD VDRV 0  enstep_case  off=15p kind=1 rise=1
XRQ_P020   CK_SRC VDD VDRV 0  enstep_case  off=20p kind=1 rise=1
XRQ_P025   CK_SRC VDD VDRV 0  enstep_case  off=25p kind=1 rise=1
XRQ_P030   CK_SRC VDD VDRV 0  enstep_case  off=30p kind=1 rise=1
XRQ_P035   CK_SRC VDD VDRV 0  enstep_case  off=35p kind=1 rise=1
XRQ_P040   CK_SRC VDD VDRV 0  enstep_case  off=40p kind=1 rise=1
XRQ_P045   CK_SRC VDD VDRV 0  enstep_case  off=45p kind=1 rise=1
XRQ_P050   CK_SRC VDD VDRV 0  enstep_case  off=50p kind=1 rise=1
XRQ_P055   CK_SRC VDD VDRV 0  enstep_case  off=55p kind=1 rise=1
XRQ_P060   CK_SRC VDD VDRV 0  enstep_case  off=60p kind=1 rise=1
XRQ_P065   CK_SRC VDD VDRV 0  enstep_case  off=65p kind=1 rise=1
XRQ_P070   CK_SRC VDD VDRV 0  enstep_case  off=70p kind=1 rise=1
XRQ_P075   CK_SRC VDD VDRV 0  enstep_case  off=75p kind=1 rise=1
XRQ_P080   CK_SRC VDD VDRV 0  enstep_case  off=80p kind=1 rise=1
XRQ_P085   CK_SRC VDD VDRV 0  enstep_case  off=85p kind=1 rise=1
XRQ_P090   CK_SRC VDD VDRV 0  enstep_case  off=90p kind=1 rise=1
XRQ_P095   CK_SRC VDD VDRV 0  enstep_case  off=95p kind=1 rise=1
XRQ_P100   CK_SRC VDD VDRV 0  enstep_case  off=100p kind=1 rise=1

* ---- run ---------------------------------------------------------------------------------
.options method=trap reltol=1e-3 klu
.save v(ck_src) v(xref.xp.ck) v(xref.xp.q) v(enr) v(enrl) i(vmc)
+ v(xfc_m100.en) v(xfc_m100.enl) v(xfc_m100.clk_out) v(xfc_m100.ckdiv)
+ v(xfc_m095.en) v(xfc_m095.enl) v(xfc_m095.clk_out) v(xfc_m095.ckdiv)
+ v(xfc_m090.en) v(xfc_m090.enl) v(xfc_m090.clk_out) v(xfc_m090.ckdiv)
+ v(xfc_m085.en) v(xfc_m085.enl) v(xfc_m085.clk_out) v(xfc_m085.ckdiv)
+ v(xfc_m080.en) v(xfc_m080.enl) v(xfc_m080.clk_out) v(xfc_m080.ckdiv)
+ v(xfc_m075.en) v(xfc_m075.enl) v(xfc_m075.clk_out) v(xfc_m075.ckdiv)
+ v(xfc_m070.en) v(xfc_m070.enl) v(xfc_m070.clk_out) v(xfc_m070.ckdiv)
+ v(xfc_m065.en) v(xfc_m065.enl) v(xfc_m065.clk_out) v(xfc_m065.ckdiv)
+ v(xfc_m060.en) v(xfc_m060.enl) v(xfc_m060.clk_out) v(xfc_m060.ckdiv)
+ v(xfc_m055.en) v(xfc_m055.enl) v(xfc_m055.clk_out) v(xfc_m055.ckdiv)
+ v(xfc_m050.en) v(xfc_m050.enl) v(xfc_m050.clk_out) v(xfc_m050.ckdiv)
+ v(xfc_m045.en) v(xfc_m045.enl) v(xfc_m045.clk_out) v(xfc_m045.ckdiv)
+ v(xfc_m040.en) v(xfc_m040.enl) v(xfc_m040.clk_out) v(xfc_m040.ckdiv)
+ v(xfc_m035.en) v(xfc_m035.enl) v(xfc_m035.clk_out) v(xfc_m035.ckdiv)
+ v(xfc_m030.en) v(xfc_m030.enl) v(xfc_m030.clk_out) v(xfc_m030.ckdiv)
+ v(xfc_m025.en) v(xfc_m025.enl) v(xfc_m025.clk_out) v(xfc_m025.ckdiv)
+ v(xfc_m020.en) v(xfc_m020.enl) v(xfc_m020.clk_out) v(xfc_m020.ckdiv)
+ v(xfc_m015.en) v(xfc_m015.enl) v(xfc_m015.clk_out) v(xfc_m015.ckdiv)
+ v(xfc_m010.en) v(xfc_m010.enl) v(xfc_m010.clk_out) v(xfc_m010.ckdiv)
+ v(xfc_m005.en) v(xfc_m005.enl) v(xfc_m005.clk_out) v(xfc_m005.ckdiv)
+ v(xfc_z000.en) v(xfc_z000.enl) v(xfc_z000.clk_out) v(xfc_z000.ckdiv)
+ v(xfc_p005.en) v(xfc_p005.enl) v(xfc_p005.clk_out) v(xfc_p005.ckdiv)
+ v(xfc_p010.en) v(xfc_p010.enl) v(xfc_p010.clk_out) v(xfc_p010.ckdiv)
+ v(xfc_p015.en) v(xfc_p015.enl) v(xfc_p015.clk_out) v(xfc_p015.ckdiv)
+ v(xfc_p020.en) v(xfc_p020.enl) v(xfc_p020.clk_out) v(xfc_p020.ckdiv)
+ v(xfc_p025.en) v(xfc_p025.enl) v(xfc_p025.clk_out) v(xfc_p025.ckdiv)
+ v(xfc_p030.en) v(xfc_p030.enl) v(xfc_p030.clk_out) v(xfc_p030.ckdiv)
+ v(xfc_p035.en) v(xfc_p035.enl) v(xfc_p035.clk_out) v(xfc_p035.ckdiv)
+ v(xfc_p040.en) v(xfc_p040.enl) v(xfc_p040.clk_out) v(xfc_p040.ckdiv)
+ v(xfc_p045.en) v(xfc_p045.enl) v(xfc_p045.clk_out) v(xfc_p045.ckdiv)
+ v(xfc_p050.en) v(xfc_p050.enl) v(xfc_p050.clk_out) v(xfc_p050.ckdiv)
+ v(xfc_p055.en) v(xfc_p055.enl) v(xfc_p055.clk_out) v(xfc_p055.ckdiv)
+ v(xfc_p060.en) v(xfc_p060.enl) v(xfc_p060.clk_out) v(xfc_p060.ckdiv)
+ v(xfc_p065.en) v(xfc_p065.enl) v(xfc_p065.clk_out) v(xfc_p065.ckdiv)
+ v(xfc_p070.en) v(xfc_p070.enl) v(xfc_p070.clk_out) v(xfc_p070.ckdiv)
+ v(xfc_p075.en) v(xfc_p075.enl) v(xfc_p075.clk_out) v(xfc_p075.ckdiv)
+ v(xfc_p080.en) v(xfc_p080.enl) v(xfc_p080.clk_out) v(xfc_p080.ckdiv)
+ v(xfc_p085.en) v(xfc_p085.enl) v(xfc_p085.clk_out) v(xfc_p085.ckdiv)
+ v(xfc_p090.en) v(xfc_p090.enl) v(xfc_p090.clk_out) v(xfc_p090.ckdiv)
+ v(xfc_p095.en) v(xfc_p095.enl) v(xfc_p095.clk_out) v(xfc_p095.ckdiv)
+ v(xfc_p100.en) v(xfc_p100.enl) v(xfc_p100.clk_out) v(xfc_p100.ckdiv)
+ v(xfq_m100.en) v(xfq_m100.enl) v(xfq_m100.clk_out) v(xfq_m100.ckdiv)
+ v(xfq_m095.en) v(xfq_m095.enl) v(xfq_m095.clk_out) v(xfq_m095.ckdiv)
+ v(xfq_m090.en) v(xfq_m090.enl) v(xfq_m090.clk_out) v(xfq_m090.ckdiv)
+ v(xfq_m085.en) v(xfq_m085.enl) v(xfq_m085.clk_out) v(xfq_m085.ckdiv)
+ v(xfq_m080.en) v(xfq_m080.enl) v(xfq_m080.clk_out) v(xfq_m080.ckdiv)
+ v(xfq_m075.en) v(xfq_m075.enl) v(xfq_m075.clk_out) v(xfq_m075.ckdiv)
+ v(xfq_m070.en) v(xfq_m070.enl) v(xfq_m070.clk_out) v(xfq_m070.ckdiv)
+ v(xfq_m065.en) v(xfq_m065.enl) v(xfq_m065.clk_out) v(xfq_m065.ckdiv)
+ v(xfq_m060.en) v(xfq_m060.enl) v(xfq_m060.clk_out) v(xfq_m060.ckdiv)
+ v(xfq_m055.en) v(xfq_m055.enl) v(xfq_m055.clk_out) v(xfq_m055.ckdiv)
+ v(xfq_m050.en) v(xfq_m050.enl) v(xfq_m050.clk_out) v(xfq_m050.ckdiv)
+ v(xfq_m045.en) v(xfq_m045.enl) v(xfq_m045.clk_out) v(xfq_m045.ckdiv)
+ v(xfq_m040.en) v(xfq_m040.enl) v(xfq_m040.clk_out) v(xfq_m040.ckdiv)
+ v(xfq_m035.en) v(xfq_m035.enl) v(xfq_m035.clk_out) v(xfq_m035.ckdiv)
+ v(xfq_m030.en) v(xfq_m030.enl) v(xfq_m030.clk_out) v(xfq_m030.ckdiv)
+ v(xfq_m025.en) v(xfq_m025.enl) v(xfq_m025.clk_out) v(xfq_m025.ckdiv)
+ v(xfq_m020.en) v(xfq_m020.enl) v(xfq_m020.clk_out) v(xfq_m020.ckdiv)
+ v(xfq_m015.en) v(xfq_m015.enl) v(xfq_m015.clk_out) v(xfq_m015.ckdiv)
+ v(xfq_m010.en) v(xfq_m010.enl) v(xfq_m010.clk_out) v(xfq_m010.ckdiv)
+ v(xfq_m005.en) v(xfq_m005.enl) v(xfq_m005.clk_out) v(xfq_m005.ckdiv)
+ v(xfq_z000.en) v(xfq_z000.enl) v(xfq_z000.clk_out) v(xfq_z000.ckdiv)
+ v(xfq_p005.en) v(xfq_p005.enl) v(xfq_p005.clk_out) v(xfq_p005.ckdiv)
+ v(xfq_p010.en) v(xfq_p010.enl) v(xfq_p010.clk_out) v(xfq_p010.ckdiv)
+ v(xfq_p015.en) v(xfq_p015.enl) v(xfq_p015.clk_out) v(xfq_p015.ckdiv)
+ v(xfq_p020.en) v(xfq_p020.enl) v(xfq_p020.clk_out) v(xfq_p020.ckdiv)
+ v(xfq_p025.en) v(xfq_p025.enl) v(xfq_p025.clk_out) v(xfq_p025.ckdiv)
+ v(xfq_p030.en) v(xfq_p030.enl) v(xfq_p030.clk_out) v(xfq_p030.ckdiv)
+ v(xfq_p035.en) v(xfq_p035.enl) v(xfq_p035.clk_out) v(xfq_p035.ckdiv)
+ v(xfq_p040.en) v(xfq_p040.enl) v(xfq_p040.clk_out) v(xfq_p040.ckdiv)
+ v(xfq_p045.en) v(xfq_p045.enl) v(xfq_p045.clk_out) v(xfq_p045.ckdiv)
+ v(xfq_p050.en) v(xfq_p050.enl) v(xfq_p050.clk_out) v(xfq_p050.ckdiv)
+ v(xfq_p055.en) v(xfq_p055.enl) v(xfq_p055.clk_out) v(xfq_p055.ckdiv)
+ v(xfq_p060.en) v(xfq_p060.enl) v(xfq_p060.clk_out) v(xfq_p060.ckdiv)
+ v(xfq_p065.en) v(xfq_p065.enl) v(xfq_p065.clk_out) v(xfq_p065.ckdiv)
+ v(xfq_p070.en) v(xfq_p070.enl) v(xfq_p070.clk_out) v(xfq_p070.ckdiv)
+ v(xfq_p075.en) v(xfq_p075.enl) v(xfq_p075.clk_out) v(xfq_p075.ckdiv)
+ v(xfq_p080.en) v(xfq_p080.enl) v(xfq_p080.clk_out) v(xfq_p080.ckdiv)
+ v(xfq_p085.en) v(xfq_p085.enl) v(xfq_p085.clk_out) v(xfq_p085.ckdiv)
+ v(xfq_p090.en) v(xfq_p090.enl) v(xfq_p090.clk_out) v(xfq_p090.ckdiv)
+ v(xfq_p095.en) v(xfq_p095.enl) v(xfq_p095.clk_out) v(xfq_p095.ckdiv)
+ v(xfq_p100.en) v(xfq_p100.enl) v(xfq_p100.clk_out) v(xfq_p100.ckdiv)
+ v(xrc_m100.en) v(xrc_m100.enl) v(xrc_m100.clk_out) v(xrc_m100.ckdiv)
+ v(xrc_m095.en) v(xrc_m095.enl) v(xrc_m095.clk_out) v(xrc_m095.ckdiv)
+ v(xrc_m090.en) v(xrc_m090.enl) v(xrc_m090.clk_out) v(xrc_m090.ckdiv)
+ v(xrc_m085.en) v(xrc_m085.enl) v(xrc_m085.clk_out) v(xrc_m085.ckdiv)
+ v(xrc_m080.en) v(xrc_m080.enl) v(xrc_m080.clk_out) v(xrc_m080.ckdiv)
+ v(xrc_m075.en) v(xrc_m075.enl) v(xrc_m075.clk_out) v(xrc_m075.ckdiv)
+ v(xrc_m070.en) v(xrc_m070.enl) v(xrc_m070.clk_out) v(xrc_m070.ckdiv)
+ v(xrc_m065.en) v(xrc_m065.enl) v(xrc_m065.clk_out) v(xrc_m065.ckdiv)
+ v(xrc_m060.en) v(xrc_m060.enl) v(xrc_m060.clk_out) v(xrc_m060.ckdiv)
+ v(xrc_m055.en) v(xrc_m055.enl) v(xrc_m055.clk_out) v(xrc_m055.ckdiv)
+ v(xrc_m050.en) v(xrc_m050.enl) v(xrc_m050.clk_out) v(xrc_m050.ckdiv)
+ v(xrc_m045.en) v(xrc_m045.enl) v(xrc_m045.clk_out) v(xrc_m045.ckdiv)
+ v(xrc_m040.en) v(xrc_m040.enl) v(xrc_m040.clk_out) v(xrc_m040.ckdiv)
+ v(xrc_m035.en) v(xrc_m035.enl) v(xrc_m035.clk_out) v(xrc_m035.ckdiv)
+ v(xrc_m030.en) v(xrc_m030.enl) v(xrc_m030.clk_out) v(xrc_m030.ckdiv)
+ v(xrc_m025.en) v(xrc_m025.enl) v(xrc_m025.clk_out) v(xrc_m025.ckdiv)
+ v(xrc_m020.en) v(xrc_m020.enl) v(xrc_m020.clk_out) v(xrc_m020.ckdiv)
+ v(xrc_m015.en) v(xrc_m015.enl) v(xrc_m015.clk_out) v(xrc_m015.ckdiv)
+ v(xrc_m010.en) v(xrc_m010.enl) v(xrc_m010.clk_out) v(xrc_m010.ckdiv)
+ v(xrc_m005.en) v(xrc_m005.enl) v(xrc_m005.clk_out) v(xrc_m005.ckdiv)
+ v(xrc_z000.en) v(xrc_z000.enl) v(xrc_z000.clk_out) v(xrc_z000.ckdiv)
+ v(xrc_p005.en) v(xrc_p005.enl) v(xrc_p005.clk_out) v(xrc_p005.ckdiv)
+ v(xrc_p010.en) v(xrc_p010.enl) v(xrc_p010.clk_out) v(xrc_p010.ckdiv)
+ v(xrc_p015.en) v(xrc_p015.enl) v(xrc_p015.clk_out) v(xrc_p015.ckdiv)
+ v(xrc_p020.en) v(xrc_p020.enl) v(xrc_p020.clk_out) v(xrc_p020.ckdiv)
+ v(xrc_p025.en) v(xrc_p025.enl) v(xrc_p025.clk_out) v(xrc_p025.ckdiv)
+ v(xrc_p030.en) v(xrc_p030.enl) v(xrc_p030.clk_out) v(xrc_p030.ckdiv)
+ v(xrc_p035.en) v(xrc_p035.enl) v(xrc_p035.clk_out) v(xrc_p035.ckdiv)
+ v(xrc_p040.en) v(xrc_p040.enl) v(xrc_p040.clk_out) v(xrc_p040.ckdiv)
+ v(xrc_p045.en) v(xrc_p045.enl) v(xrc_p045.clk_out) v(xrc_p045.ckdiv)
+ v(xrc_p050.en) v(xrc_p050.enl) v(xrc_p050.clk_out) v(xrc_p050.ckdiv)
+ v(xrc_p055.en) v(xrc_p055.enl) v(xrc_p055.clk_out) v(xrc_p055.ckdiv)
+ v(xrc_p060.en) v(xrc_p060.enl) v(xrc_p060.clk_out) v(xrc_p060.ckdiv)
+ v(xrc_p065.en) v(xrc_p065.enl) v(xrc_p065.clk_out) v(xrc_p065.ckdiv)
+ v(xrc_p070.en) v(xrc_p070.enl) v(xrc_p070.clk_out) v(xrc_p070.ckdiv)
+ v(xrc_p075.en) v(xrc_p075.enl) v(xrc_p075.clk_out) v(xrc_p075.ckdiv)
+ v(xrc_p080.en) v(xrc_p080.enl) v(xrc_p080.clk_out) v(xrc_p080.ckdiv)
+ v(xrc_p085.en) v(xrc_p085.enl) v(xrc_p085.clk_out) v(xrc_p085.ckdiv)
+ v(xrc_p090.en) v(xrc_p090.enl) v(xrc_p090.clk_out) v(xrc_p090.ckdiv)
+ v(xrc_p095.en) v(xrc_p095.enl) v(xrc_p095.clk_out) v(xrc_p095.ckdiv)
+ v(xrc_p100.en) v(xrc_p100.enl) v(xrc_p100.clk_out) v(xrc_p100.ckdiv)
+ v(xrq_m100.en) v(xrq_m100.enl) v(xrq_m100.clk_out) v(xrq_m100.ckdiv)
+ v(xrq_m095.en) v(xrq_m095.enl) v(xrq_m095.clk_out) v(xrq_m095.ckdiv)
+ v(xrq_m090.en) v(xrq_m090.enl) v(xrq_m090.clk_out) v(xrq_m090.ckdiv)
+ v(xrq_m085.en) v(xrq_m085.enl) v(xrq_m085.clk_out) v(xrq_m085.ckdiv)
+ v(xrq_m080.en) v(xrq_m080.enl) v(xrq_m080.clk_out) v(xrq_m080.ckdiv)
+ v(xrq_m075.en) v(xrq_m075.enl) v(xrq_m075.clk_out) v(xrq_m075.ckdiv)
+ v(xrq_m070.en) v(xrq_m070.enl) v(xrq_m070.clk_out) v(xrq_m070.ckdiv)
+ v(xrq_m065.en) v(xrq_m065.enl) v(xrq_m065.clk_out) v(xrq_m065.ckdiv)
+ v(xrq_m060.en) v(xrq_m060.enl) v(xrq_m060.clk_out) v(xrq_m060.ckdiv)
+ v(xrq_m055.en) v(xrq_m055.enl) v(xrq_m055.clk_out) v(xrq_m055.ckdiv)
+ v(xrq_m050.en) v(xrq_m050.enl) v(xrq_m050.clk_out) v(xrq_m050.ckdiv)
+ v(xrq_m045.en) v(xrq_m045.enl) v(xrq_m045.clk_out) v(xrq_m045.ckdiv)
+ v(xrq_m040.en) v(xrq_m040.enl) v(xrq_m040.clk_out) v(xrq_m040.ckdiv)
+ v(xrq_m035.en) v(xrq_m035.enl) v(xrq_m035.clk_out) v(xrq_m035.ckdiv)
+ v(xrq_m030.en) v(xrq_m030.enl) v(xrq_m030.clk_out) v(xrq_m030.ckdiv)
+ v(xrq_m025.en) v(xrq_m025.enl) v(xrq_m025.clk_out) v(xrq_m025.ckdiv)
+ v(xrq_m020.en) v(xrq_m020.enl) v(xrq_m020.clk_out) v(xrq_m020.ckdiv)
+ v(xrq_m015.en) v(xrq_m015.enl) v(xrq_m015.clk_out) v(xrq_m015.ckdiv)
+ v(xrq_m010.en) v(xrq_m010.enl) v(xrq_m010.clk_out) v(xrq_m010.ckdiv)
+ v(xrq_m005.en) v(xrq_m005.enl) v(xrq_m005.clk_out) v(xrq_m005.ckdiv)
+ v(xrq_z000.en) v(xrq_z000.enl) v(xrq_z000.clk_out) v(xrq_z000.ckdiv)
+ v(xrq_p005.en) v(xrq_p005.enl) v(xrq_p005.clk_out) v(xrq_p005.ckdiv)
+ v(xrq_p010.en) v(xrq_p010.enl) v(xrq_p010.clk_out) v(xrq_p010.ckdiv)
+ v(xrq_p015.en) v(xrq_p015.enl) v(xrq_p015.clk_out) v(xrq_p015.ckdiv)
+ v(xrq_p020.en) v(xrq_p020.enl) v(xrq_p020.clk_out) v(xrq_p020.ckdiv)
+ v(xrq_p025.en) v(xrq_p025.enl) v(xrq_p025.clk_out) v(xrq_p025.ckdiv)
+ v(xrq_p030.en) v(xrq_p030.enl) v(xrq_p030.clk_out) v(xrq_p030.ckdiv)
+ v(xrq_p035.en) v(xrq_p035.enl) v(xrq_p035.clk_out) v(xrq_p035.ckdiv)
+ v(xrq_p040.en) v(xrq_p040.enl) v(xrq_p040.clk_out) v(xrq_p040.ckdiv)
+ v(xrq_p045.en) v(xrq_p045.enl) v(xrq_p045.clk_out) v(xrq_p045.ckdiv)
+ v(xrq_p050.en) v(xrq_p050.enl) v(xrq_p050.clk_out) v(xrq_p050.ckdiv)
+ v(xrq_p055.en) v(xrq_p055.enl) v(xrq_p055.clk_out) v(xrq_p055.ckdiv)
+ v(xrq_p060.en) v(xrq_p060.enl) v(xrq_p060.clk_out) v(xrq_p060.ckdiv)
+ v(xrq_p065.en) v(xrq_p065.enl) v(xrq_p065.clk_out) v(xrq_p065.ckdiv)
+ v(xrq_p070.en) v(xrq_p070.enl) v(xrq_p070.clk_out) v(xrq_p070.ckdiv)
+ v(xrq_p075.en) v(xrq_p075.enl) v(xrq_p075.clk_out) v(xrq_p075.ckdiv)
+ v(xrq_p080.en) v(xrq_p080.enl) v(xrq_p080.clk_out) v(xrq_p080.ckdiv)
+ v(xrq_p085.en) v(xrq_p085.enl) v(xrq_p085.clk_out) v(xrq_p085.ckdiv)
+ v(xrq_p090.en) v(xrq_p090.enl) v(xrq_p090.clk_out) v(xrq_p090.ckdiv)
+ v(xrq_p095.en) v(xrq_p095.enl) v(xrq_p095.clk_out) v(xrq_p095.ckdiv)
+ v(xrq_p100.en) v(xrq_p100.enl) v(xrq_p100.clk_out) v(xrq_p100.ckdiv)
.tran 50p {tend} 0 {tmax}
.control
set filetype=binary
run
write enstep.raw
.endc
