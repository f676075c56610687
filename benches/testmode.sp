* testmode: one counter measurement against the transistor macro
* ==========================================================================================
* testmode.sp    Counter in d_cosim against the waveform's frequency
* ==========================================================================================
.include harness.spice
.param vdd=1.2
.param code=31
* tm = 0 holds TM low: the counter stays in reset beside the running macro
.param tm=1
.csparam tm_on={tm}

* ---- macro: EN and the code --------------------------------------------------------------
VEN EN_SRC 0 PWL(0 0 100p {vdd})
.include code_dc.spice

* ---- tester: RST_N, TM and REF_CLK through the drivers -----------------------------------
* RST_N releases before TM rises, and both before the first REF_CLK edge. DONE rises at a REF_CLK
* rise, 303 or 323 ns after TM; TM falls 5 ns after the later one, and COUNT is read a little after
* that. A DONE later than TM's fall is an error of the run, never a pass.
.param trst=1n ttm=2n ttf=330n te=100p
.param tread={ttf+3n} tstop={ttf+5n}
* largest time step: 40 ps up to code 31, where the ring is slow and the step is held by its largest
* value, 20 ps above (the comment at the run)
.param tmax={code > 31 ? 20e-12 : 40e-12}
.csparam ttm={ttm} ttf={ttf} tread={tread} tstop={tstop} tmax={tmax}
VRST  RST_N_SRC  0  PWL(0 0 {trst} 0 {trst+te} {vdd})
VTM   TM_SRC     0  PWL(0 0 {ttm} 0 {ttm+te} {vdd*tm} {ttf} {vdd*tm} {ttf+te} 0)
* 50 MHz, 100 ps edges, first rising edge at 5 ns
VREF  REF_SRC    0  PULSE(0 {vdd} 5n {te} {te} {10n-te} 20n)
XDRV_RST  RST_N    RST_N_SRC  VDRV 0  sg13g2_buf_1
XDRV_TM   TM       TM_SRC     VDRV 0  sg13g2_buf_1
XDRV_REF  REF_CLK  REF_SRC    VDRV 0  sg13g2_buf_1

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

* Trapezoidal, reltol 1e-3, 20 ps: with XSPICE instances in the deck, Gear at reltol 1e-4 took
* three times as long. Against Gear at 2 ps (tt, code 63), f is 0.24 % low, count_err 0.17 high.
* At code 0, ss_hot, against 10 ps: count_err 0.3881 at 40 ps and 0.3939 at 20 ps (0.3938 at 10 ps),
* for 39 CPU-s against 68.
.options method=trap reltol=1e-3
.control
save v(xdut.tap) v(clk_out) v(ckdiv) v(tm) v(win) v(winc) v(done) v(count) v(unk)
tran $&tmax $&tstop
let vh = 0.5*@vdd[dc]

* ---- TM held low -------------------------------------------------------------------------
if tm_on eq 0
  let t1 = tstop - 100e-9
  meas tran fc1 when v(clk_out)=$&vh rise=1 td=$&t1 > /dev/null
  meas tran fc9 when v(clk_out)=$&vh rise=9 td=$&t1 > /dev/null
  meas tran done_max max v(done) from=0 to=$&tstop > /dev/null
  meas tran count_max max v(count) from=0 to=$&tstop > /dev/null
  meas tran unk_max max v(unk) from=0 to=$&tstop > /dev/null
  let f_mhz = 8/(fc9 - fc1)/1e6
  echo "f_mhz = $&f_mhz"
  echo "done_max = $&done_max"
  echo "  COUNT stayed at most $&count_max, UNK at most $&unk_max"
  if count_max > 0 | unk_max > 0.5
    echo "ERROR: COUNT left zero or an output bit was unknown while TM was low"
  end
  quit
end

* ---- one measurement ---------------------------------------------------------------------
* Every value is set to -1 before its measure, so a failed measure is never read with an old
* value. The measures print nothing: the figures are count, f_mhz, count_err and count_diff alone.
let bad = 0
let ttmr = -1
let ttmf = -1
meas tran ttmr when v(tm)=$&vh rise=1 > /dev/null
meas tran ttmf when v(tm)=$&vh fall=1 > /dev/null
let tws = -1
let twe = -1
meas tran tws when v(win)=0.5 rise=1 > /dev/null
meas tran twe when v(win)=0.5 fall=1 > /dev/null

* CLK_OUT over the count window, whole periods
let tc1 = -1
let tc2 = -1
meas tran tc1 when v(clk_out)=$&vh rise=1 td=$&tws > /dev/null
meas tran tc2 when v(clk_out)=$&vh rise=2 td=$&tws > /dev/null
let nc = floor((twe - tc1)/(tc2 - tc1))
let nc1 = nc + 1
let tcn = -1
meas tran tcn when v(clk_out)=$&vh rise=$&nc1 td=$&tws > /dev/null
let fclk = nc/(tcn - tc1)

* TAP over the same window
let tt1 = -1
let tt2 = -1
meas tran tt1 when v(xdut.tap)=$&vh rise=1 td=$&tws > /dev/null
meas tran tt2 when v(xdut.tap)=$&vh rise=2 td=$&tws > /dev/null
let nt = floor((twe - tt1)/(tt2 - tt1))
let nt1 = nt + 1
let ttn = -1
meas tran ttn when v(xdut.tap)=$&vh rise=$&nt1 td=$&tws > /dev/null
let ftap = nt/(ttn - tt1)
if abs(ftap/(2*fclk) - 1) > 1e-3
  let bad = 1
  echo "ERROR: f(TAP) $&ftap Hz and 2 f(CLK_OUT) disagree by more than 0.1 percent"
end

* CKDIV rises that the counter counted, from the waveform. The counter adds one on each gated
* CKDIV rise at which WINC was already high: the rise that raises WINC is not counted, the rise
* that lowers it is. The bridge sees a CKDIV rise at the first time point after its VDD/2 crossing,
* so WINC moves a few ps to one time step after the crossing that moved it, and the counted rises
* are those that cross VDD/2 after WINC rises and before it falls. At most 1100 are looked for.
let tks = -1
let tke = -1
meas tran tks when v(winc)=0.5 rise=1 > /dev/null
meas tran tke when v(winc)=0.5 fall=1 > /dev/null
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
if tks < tws | tke < twe | tr < tke
  let bad = 1
  echo "ERROR: WINC ($&tks to $&tke s) does not follow WIN, or no CKDIV rise after it fell"
end

* COUNT at DONE, and read back after TM fell
let tdn = -1
meas tran tdn when v(done)=0.5 rise=1 > /dev/null
let tdone = tdn + 1e-9
let cdone = -1
meas tran cdone find v(count) at=$&tdone > /dev/null
let cnt = -1
meas tran cnt find v(count) at=$&tread > /dev/null

* DONE low just after TM rose and just after it fell; COUNT and DONE cleared during RST_N. The
* bridge sees a crossing at the first time point after it, up to a step late: DONE is read 200 ps on.
let tchk = ttmr + 200e-12
let dhi = -1
meas tran dhi find v(done) at=$&tchk > /dev/null
let tchk = ttmf + 200e-12
let dlow = -1
meas tran dlow find v(done) at=$&tchk > /dev/null
let crst = -1
let drst = -1
meas tran crst max v(count) from=0 to=$&ttmr > /dev/null
meas tran drst max v(done) from=0 to=$&ttmr > /dev/null

* UNK stays low from the start, where RST_N is already low
let unk_max = -1
meas tran unk_max max v(unk) from=0 to=$&tstop > /dev/null

if ttmr < 0 | ttmf < 0 | tws < 0 | twe < 0 | tc1 < 0 | tc2 < 0 | tcn < 0 | tt1 < 0 | tt2 < 0 | ttn < 0 | tdn < 0
  let bad = 1
  echo "ERROR: a measure found nothing"
end
if tdn > ttmf
  let bad = 1
  echo "ERROR: DONE rose only after TM fell"
end
if cnt ne cdone | cnt < 0
  let bad = 1
  echo "ERROR: COUNT read after TM fell ($&cnt) is not the result at DONE ($&cdone)"
end
if dhi ne 0 | dlow ne 0 | crst ne 0 | drst ne 0
  let bad = 1
  echo "ERROR: DONE not low after TM rose ($&dhi) or fell ($&dlow), or not cleared by RST_N ($&crst, $&drst)"
end
if unk_max ne 0
  let bad = 1
  echo "ERROR: an output bit of the counter was unknown"
end

let err = abs(cnt - fclk*160e-9)
let diff = abs(cnt - edges)
let lat = tdn - ttmr
echo "  window $&tws to $&twe s; DONE $&lat s after TM; f(TAP) $&ftap Hz"
echo "  count enable $&tks to $&tke s, enclosing $&edges CKDIV rises"
if bad
  let err = 1000
  let diff = 1000
end
let f_mhz = fclk/1e6
echo "count = $&cnt"
echo "f_mhz = $&f_mhz"
echo "count_err = $&err"
echo "count_diff = $&diff"
.endc
