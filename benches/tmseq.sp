* tmseq: the counter entered at four CKDIV phases and aborted in mid-window
* ==========================================================================================
* tmseq.sp    Counter entry phases, abort and reset against the macro
* ==========================================================================================
.include harness.spice
.param vdd=1.2
.param code=0

* ---- macro: EN and the code --------------------------------------------------------------
VEN EN_SRC 0 PWL(0 0 100p {vdd})
.include code_dc.spice

* ---- tester: RST_N and REF_CLK through the drivers ---------------------------------------
* RST_N is low at the start, and pulses low again after the last measurement to clear COUNT.
* Each request is high for thigh, which holds a measurement (DONE 303-315 ns after TM at tt, at a
* REF_CLK rise) with 15 ns to spare; the abort's request falls inside its window, which opens 85 ns
* after TM and lasts 160 ns.
.param te=100p trst=1n
.param tslot=350n thigh=330n tabort=170n tlow=20n
.param tr0=5n tr1={tr0+tslot} tra={tr0+2*tslot}
.param tr2={tra+tabort+tlow} tr3={tr2+tslot}
.param tclr={tr3+thigh+25n} tstop={tclr+6n}
* largest time step, as the testmode bench at its code
.param tmax={code > 31 ? 20e-12 : 40e-12}
.csparam tstop={tstop} tra={tra} tabort={tabort} te={te} tclr={tclr} tmax={tmax}
.csparam tr0={tr0} tr1={tr1} tr2={tr2} tr3={tr3}
VRST  RST_N_SRC  0  PWL(0 0 {trst} 0 {trst+te} {vdd} {tclr} {vdd} {tclr+te} 0 {tclr+3n} 0
+                       {tclr+3n+te} {vdd})
VREF  REF_SRC    0  PULSE(0 {vdd} 5n {te} {te} {10n-te} 20n)
XDRV_RST  RST_N    RST_N_SRC  VDRV 0  sg13g2_buf_1
XDRV_REF  REF_CLK  REF_SRC    VDRV 0  sg13g2_buf_1

* ---- TM requests, retimed by the ring ----------------------------------------------------
* Requests RQ1-RQ4 are retimed so that TM enters at a known phase of CKDIV: RQ1 at a CKDIV
* rise (0), RQ2 at a CKDIV fall (1/2), RQ3 and RQ4 at the first TAP fall after a CKDIV rise (1/4)
* or fall (3/4); TAP runs at twice CKDIV. RQ5 is the abort, high tabort, which ends inside the
* window; RQ3 and RQ4 follow it as full measurements.
VRQ1 RQ1 0 PWL(0 0 {tr0} 0 {tr0+te} {vdd} {tr0+thigh} {vdd} {tr0+thigh+te} 0)
VRQ2 RQ2 0 PWL(0 0 {tr1} 0 {tr1+te} {vdd} {tr1+thigh} {vdd} {tr1+thigh+te} 0)
VRQ3 RQ3 0 PWL(0 0 {tr2} 0 {tr2+te} {vdd} {tr2+thigh} {vdd} {tr2+thigh+te} 0)
VRQ4 RQ4 0 PWL(0 0 {tr3} 0 {tr3+te} {vdd} {tr3+thigh} {vdd} {tr3+thigh+te} 0)
VRQ5 RQ5 0 PWL(0 0 {tra} 0 {tra+te} {vdd} {tra+tabort} {vdd} {tra+tabort+te} 0)
ARQ  [RQ1 RQ2 RQ3 RQ4 RQ5 xdut.tap] [req1 req2 req3 req4 req5 tap_d] tobits
ACKN ckdiv_d ckdiv_n inv1p
ATAPN tap_d tap_n inv1p
AF1  req1  ckdiv_d  null null tm1  null ff1p
AF2  req2  ckdiv_n  null null tm2  null ff1p
AF3A req3  ckdiv_d  null null req3a null ff1p
AF3  req3a tap_n    null null tm3  null ff1p
AF4A req4  ckdiv_n  null null req4a null ff1p
AF4  req4a tap_n    null null tm4  null ff1p
AOR  [tm1 tm2 tm3 tm4 req5] tm_req or1p
.model inv1p d_inverter rise_delay=1p fall_delay=1p
.model or1p d_or rise_delay=1p fall_delay=1p
.model ff1p d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
* the retimed request as a source with 100 ps edges, then through its driver like every pin
ATMV [tm_req] [TM_SRC] tmsrc
.model tmsrc dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise={te} t_fall={te}
XDRV_TM  TM  TM_SRC  VDRV 0  sg13g2_buf_1

* ---- counter through d_cosim -------------------------------------------------------------
* The bridges and d_cosim's own output delay are cut to 1 ps: their 1 ns defaults would
* destroy a 600 MHz clock.
AIN  [RST_N TM REF_CLK CKDIV] [rst_d tm_d ref_d ckdiv_d] tobits
.model tobits adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
ACNT [rst_d tm_d ref_d ckdiv_d] [unk_d winc_d win_d done_d cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0] tmcount
.model tmcount d_cosim simulation="ivlng" delay=1p sim_args=["$ROOT/build/tm_counter.vvp"]
AOUT [cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 done_d win_d winc_d unk_d]
+ [Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 DONE WIN WINC UNK]
+ tovolts
* The shim hands a Verilog 1 over as UNKNOWN, so UNKNOWN reads high. The wrapper sends only
* clean bits, and flags an x or z on its own output UNK.
.model tovolts dac_bridge out_low=0 out_high=1 out_undef=1 t_rise=1p t_fall=1p
BCOUNT COUNT 0 V = v(Q0) + 2*v(Q1) + 4*v(Q2) + 8*v(Q3) + 16*v(Q4) + 32*v(Q5) + 64*v(Q6)
+ + 128*v(Q7) + 256*v(Q8) + 512*v(Q9)

* Trapezoidal, reltol 1e-3, 40 ps at code 0, as the testmode bench: with XSPICE instances in the deck,
* Gear at reltol 1e-4 took three times as long. At tt the run took 224 CPU-s at 40 ps. Its count error
* read 0.90 where the 20 ps run read 0.08: the ring's phase against the window moved by a fraction of
* a period over 300 ns, and a correct counter gives either count of a window holding 23.90 periods.
.options method=trap reltol=1e-3
.control
save v(xdut.tap) v(clk_out) v(ckdiv) v(tm) v(win) v(winc) v(done) v(count) v(unk)
tran $&tmax $&tstop
let vh = 0.5*@vdd[dc]
* Every value is set to -1 before its measure, so a failed measure is never read with an old
* value. The measures print nothing: the figures are failures, count_err and count_diff alone.
let failures = 0
let errmax = 0
let diffmax = 0
let ndone = 0
compose trise values $&tr0 $&tr1 $&tr2 $&tr3

* ---- four full measurements: windows 1, 2, 4, 5 (the third is the abort's) ---------------
foreach kw 1 2 4 5
  let ndone = ndone + 1
  let trq = trise[ndone - 1]
  let ttm = -1
  let ttf = -1
  meas tran ttm when v(tm)=$&vh rise=1 td=$&trq > /dev/null
  meas tran ttf when v(tm)=$&vh fall=1 td=$&trq > /dev/null
  let tws = -1
  let twe = -1
  meas tran tws when v(win)=0.5 rise=$kw > /dev/null
  meas tran twe when v(win)=0.5 fall=$kw > /dev/null

* CLK_OUT and TAP over the count window, whole periods
  let tc1 = -1
  let tc2 = -1
  meas tran tc1 when v(clk_out)=$&vh rise=1 td=$&tws > /dev/null
  meas tran tc2 when v(clk_out)=$&vh rise=2 td=$&tws > /dev/null
  let nc = floor((twe - tc1)/(tc2 - tc1))
  let nc1 = nc + 1
  let tcn = -1
  meas tran tcn when v(clk_out)=$&vh rise=$&nc1 td=$&tws > /dev/null
  let fclk = nc/(tcn - tc1)
  let tt1 = -1
  let tt2 = -1
  meas tran tt1 when v(xdut.tap)=$&vh rise=1 td=$&tws > /dev/null
  meas tran tt2 when v(xdut.tap)=$&vh rise=2 td=$&tws > /dev/null
  let nt = floor((twe - tt1)/(tt2 - tt1))
  let nt1 = nt + 1
  let ttn = -1
  meas tran ttn when v(xdut.tap)=$&vh rise=$&nt1 td=$&tws > /dev/null
  let ftap = nt/(ttn - tt1)
  if ttm < 0 | ttf < 0 | tws < 0 | twe < 0 | tc1 < 0 | tc2 < 0 | tcn < 0 | tt1 < 0 | tt2 < 0 | ttn < 0
    let failures = failures + 1
    echo "ERROR: window $kw: a measure found nothing"
  end
  if abs(ftap/(2*fclk) - 1) > 1e-3
    let failures = failures + 1
    echo "ERROR: window $kw: f(TAP) $&ftap Hz and 2 f(CLK_OUT) disagree by more than 0.1 percent"
  end

* CKDIV rises inside the count enable WINC, counted as in the testmode bench: those that cross
* VDD/2 after WINC rises and before it falls, at most 1100
  let tks = -1
  let tke = -1
  meas tran tks when v(winc)=0.5 rise=$kw > /dev/null
  meas tran tke when v(winc)=0.5 fall=$kw > /dev/null
  let edges = 0
  let more = 1
  while more
    let kr = edges + 1
    let tr = -1
    meas tran tr when v(ckdiv)=$&vh rise=$&kr td=$&tks > /dev/null
    if tr > tks & tr < tke & edges < 1100
      let edges = edges + 1
    else
      let more = 0
    end
  end
  if tks < tws | tke < twe | tke > ttf | tr < tke
    let failures = failures + 1
    echo "ERROR: window $kw: WINC ($&tks to $&tke s) does not follow WIN inside TM, or no CKDIV rise after it"
  end

* the count 1 ns after DONE rose, and again 5 ns after TM fell
  let tdn = -1
  meas tran tdn when v(done)=0.5 rise=$&ndone > /dev/null
  let tread = tdn + 1e-9
  let cnt = -1
  meas tran cnt find v(count) at=$&tread > /dev/null
  let tread = ttf + 5e-9
  let cheld = -1
  meas tran cheld find v(count) at=$&tread > /dev/null
  if tdn < 0 | tdn > ttf | cnt < 0 | cheld ne cnt
    let failures = failures + 1
    echo "ERROR: window $kw: no DONE before TM fell, or COUNT not held after it ($&cnt, $&cheld)"
  end

* DONE low just after TM rose and just after it fell. The bridge sees a crossing at the first
* time point after it, up to a step late: DONE is read 200 ps on.
  let tchk = ttm + 200e-12
  let dhi = -1
  meas tran dhi find v(done) at=$&tchk > /dev/null
  let tchk = ttf + 200e-12
  let dlow = -1
  meas tran dlow find v(done) at=$&tchk > /dev/null
  if dhi ne 0 | dlow ne 0
    let failures = failures + 1
    echo "ERROR: window $kw: DONE not low after TM rose ($&dhi) or fell ($&dlow)"
  end

  let err = abs(cnt - fclk*160e-9)
  if err > 1
    let failures = failures + 1
    echo "ERROR: window $kw: count $&cnt is more than one count from the waveform"
  end
  if err > errmax
    let errmax = err
  end
  let diff = abs(cnt - edges)
  if diff > diffmax
    let diffmax = diff
  end
  if ndone eq 2
    let cnt_before = cnt
  end

* TM's phase in CKDIV's period, 0 at a CKDIV rise
  let tck = -1
  meas tran tck when v(ckdiv)=$&vh rise=1 td=$&ttm > /dev/null
  let phase = 1 - (tck - ttm)*fclk
  let lat = tdn - ttm
  echo "  window $kw: TM at phase $&phase; count $&cnt, f(CLK_OUT) $&fclk Hz, error $&err counts, DONE $&lat s after TM"
  echo "  window $kw: count enable $&tks to $&tke s, enclosing $&edges CKDIV rises"
end

* ---- the abort: its window opened before TM fell, DONE stayed low, COUNT kept ------------
let tae = tra + tabort
let twa = -1
meas tran twa when v(win)=0.5 rise=3 > /dev/null
let dmax = -1
meas tran dmax max v(done) from=$&tra to=$&tae > /dev/null
let tah = tae + te + 10e-9
let cab = -1
meas tran cab find v(count) at=$&tah > /dev/null
if twa < tra | twa > tae | dmax ne 0 | cab ne cnt_before
  let failures = failures + 1
  echo "ERROR: the abort was not in mid-window, or DONE rose, or COUNT changed ($&cab against $&cnt_before)"
end

* ---- RST_N after the last measurement clears COUNT ---------------------------------------
let tchk = tclr + 2e-9
let cclr = -1
meas tran cclr find v(count) at=$&tchk > /dev/null
if cclr ne 0
  let failures = failures + 1
  echo "ERROR: COUNT $&cclr after RST_N, not 0"
end

* ---- no unknown output bit from the start ------------------------------------------------
let unk_max = -1
meas tran unk_max max v(unk) from=0 to=$&tstop > /dev/null
if unk_max ne 0
  let failures = failures + 1
  echo "ERROR: an output bit of the counter was unknown"
end

if failures > 0
  let errmax = 1000
  let diffmax = 1000
end
echo "failures = $&failures"
echo "count_err = $&errmax"
echo "count_diff = $&diffmax"
.endc
