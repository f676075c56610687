* testmode: the counter (rtl/tm_counter.sv through d_cosim) on the transistor macro's CKDIV (S6, R2, R3, R9)
* Prints count (last full measurement), f_mhz (CLK_OUT over that count window) and count_err, the largest
* |count - f_CLK_OUT x 8 x 20 ns| over every full measurement, each against f measured over its own window.
* Sequence: EN rises at 0 in 100 ps; TM is entered at phases 0 and 1/2 of CKDIV's period, then an abort (TM falls
* in mid-window), then at phases 1/4 and 3/4, full measurements after the abort (phases retimed by the ring's
* own CKDIV and TAP). Every window also checks f(TAP) against 2 f(CLK_OUT) within 0.1 % (R9):
* on a disagreement the run is voided (an ERROR line) and count_err is printed out of range (1000).
* The counter image is built by 'make build/tm_counter.vvp' (iverilog -g2012 from rtl/tm_counter_cosim.sv).
.include harness.spice
.param vdd=1.2
.param code=31
* tm = 0 (make testmode TM=0): TM is held low throughout; the run then shows the counter held in reset (DONE low)
* beside the running macro, and prints f_mhz and done_max only.
.param tm=1
.csparam tm_on={tm}

* ---------------------------------------------------------------- macro: EN and the code through the harness
VEN EN_SRC 0 PWL(0 0 100p {vdd})
.include code_dc.spice

* ---------------------------------------------------------------- tester: REF_CLK and TM
* 50 MHz reference, 100 ps edges; its first rising edge at 5 ns
VREF REF_CLK 0 PULSE(0 {vdd} 5n 100p 100p {10n-100p} 20n)
* TM: one request pulse a measurement (RQ1-RQ5), tslot apart, high for thigh, which holds a measurement with
* a margin (DONE comes 300-325 ns after TM at 120-680 MHz on CKDIV); TM low for tlow resets both domains.
* The first four requests are retimed by the ring itself, so that TM enters at four known phases of CKDIV:
*   RQ1 at a CKDIV rise (phase 0), RQ2 at a CKDIV fall (1/2), RQ3 at the first TAP fall after a CKDIV rise (1/4),
*   RQ4 at the first TAP fall after a CKDIV fall (3/4); TAP runs at twice CKDIV, so its falls split each half.
* (The retiming flops have 1 ps delays, so TM's edge lands within a few ps after that CKDIV phase.)
* Order: RQ1, RQ2, then RQ5, the abort (TM high tabort, falling within the window, which opens 60-110 ns after TM
* and lasts 160 ns), then RQ3 and RQ4, so that the measurements after the abort are full ones at the 1/4 and 3/4
* phases (a run of five TM pulses, not six: the bench's run time, R10). The log prints each TM edge's phase.
.param tslot=420n thigh=380n tabort=170n tlow=40n te=100p
.param tr0=40n tr1={tr0+tslot} tra={tr0+2*tslot}
.param tr2={tra+tabort+tlow} tr3={tr2+tslot} tstop={tr3+thigh+40n}
* the run's length and the request edges, for the .control part
.csparam tstop={tstop} tra={tra} tabort={tabort} te={te}
.csparam tr0={tr0} tr1={tr1} tr2={tr2} tr3={tr3}
VRQ1 RQ1 0 PWL(0 0 {tr0} 0 {tr0+te} {vdd*tm} {tr0+thigh} {vdd*tm} {tr0+thigh+te} 0)
VRQ2 RQ2 0 PWL(0 0 {tr1} 0 {tr1+te} {vdd*tm} {tr1+thigh} {vdd*tm} {tr1+thigh+te} 0)
VRQ3 RQ3 0 PWL(0 0 {tr2} 0 {tr2+te} {vdd*tm} {tr2+thigh} {vdd*tm} {tr2+thigh+te} 0)
VRQ4 RQ4 0 PWL(0 0 {tr3} 0 {tr3+te} {vdd*tm} {tr3+thigh} {vdd*tm} {tr3+thigh+te} 0)
VRQ5 RQ5 0 PWL(0 0 {tra} 0 {tra+te} {vdd*tm} {tra+tabort} {vdd*tm} {tra+tabort+te} 0)
* retiming (XSPICE digital, 1 ps delays): CKDIV and TAP as bits, their complements, and the flops
ARQ [RQ1 RQ2 RQ3 RQ4 RQ5 xdut.tap] [rq1 rq2 rq3 rq4 rq5 tap_d] tobits
ACKN ckdiv_d ckdiv_n inv1p
ATAPN tap_d tap_n inv1p
AF1 rq1 ckdiv_d null null tm1 null ff1p
AF2 rq2 ckdiv_n null null tm2 null ff1p
AF3A rq3 ckdiv_d null null rq3a null ff1p
AF3 rq3a tap_n null null tm3 null ff1p
AF4A rq4 ckdiv_n null null rq4a null ff1p
AF4 rq4a tap_n null null tm4 null ff1p
AOR [tm1 tm2 tm3 tm4 rq5] tm_d or1p
.model inv1p d_inverter rise_delay=1p fall_delay=1p
.model or1p d_or rise_delay=1p fall_delay=1p
.model ff1p d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
* TM as a voltage too, for the log's phase figures
ATM [tm_d] [TM] tovolts

* ---------------------------------------------------------------- the counter through d_cosim
* Bridges at vdd/2 with 1 ps delays (the XSPICE default of 1 ns would destroy a 600 MHz clock).
AIN [REF_CLK CKDIV] [ref_d ckdiv_d] tobits
.model tobits adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
* din = {TM, REF_CLK, CKDIV}; dout = {WIN, DONE, COUNT[9:0]} (rtl/tm_counter_cosim.sv). d_cosim takes a
* vector's bits left to right, most significant first: the first node of each list is din[2] / dout[11].
ACNT [tm_d ref_d ckdiv_d] [win_d done_d q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] tmcount
* delay: d_cosim's own output delay, 1 ns by default, cut to 1 ps like the bridges.
.model tmcount d_cosim simulation="ivlng" delay=1p sim_args=["$ROOT/build/tm_counter.vvp"]
AOUT [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 done_d win_d] [Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 DONE WIN] tovolts
* out_undef = out_high: this ngspice's Icarus shim hands a Verilog 1 over as UNKNOWN, like an x (seen on a
* plain test module: 1 and x give out_undef, 0 and z give out_low), so UNKNOWN must read as 1. The wrapper
* turns x into 0 (===), so every output is a clean 0 or 1 before it reaches the shim.
.model tovolts dac_bridge out_low=0 out_high=1 out_undef=1 t_rise=1p t_fall=1p
* COUNT as one number (the bridges give 0 or 1 V a bit)
BCOUNT COUNT 0 V = v(Q0) + 2*v(Q1) + 4*v(Q2) + 8*v(Q3) + 16*v(Q4) + 32*v(Q5) + 64*v(Q6)
+ + 128*v(Q7) + 256*v(Q8) + 512*v(Q9)

.options method=gear reltol=1e-4
.control
save v(xdut.tap) v(clk_out) v(ckdiv) v(tm) v(win) v(done) v(count)
tran 20p $&tstop
let vh = 0.5*@vdd[dc]
if tm_on eq 0
  let t1 = tstop - 200e-9
  meas tran fc1 when v(clk_out)=$&vh rise=1 td=$&t1 > /dev/null
  meas tran fc9 when v(clk_out)=$&vh rise=9 td=$&t1 > /dev/null
  meas tran done_max max v(done) from=0 to=$&tstop > /dev/null
  let f_mhz = 8/(fc9 - fc1)/1e6
  echo "f_mhz = $&f_mhz"
  echo "done_max = $&done_max"
  quit
end
* The measures below print nothing (> /dev/null): the deck's only figures are count, f_mhz and count_err.
* A measure that fails still prints 'failed!' and voids the run. Each value is set to -1 before its measure,
* so a failed one is never reused with an old value.
let vh = 0.5*@vdd[dc]
let errmax = 0
let bad = 0
let ndone = 0
* the requests' rising edges of the full measurements
compose trise values $&tr0 $&tr1 $&tr2 $&tr3
* full windows: WIN rises 1-4 and 6 (the 5th is the abort's); DONE rises once each (1-5)
foreach kw 1 2 4 5
  let ndone = ndone + 1
* TM's edges as they reached the counter (retimed after the request)
  let trq = trise[ndone - 1]
  let ttm = -1
  let ttf = -1
  meas tran ttm when v(tm)=0.5 rise=1 td=$&trq > /dev/null
  meas tran ttf when v(tm)=0.5 fall=1 td=$&trq > /dev/null
  let tws = -1
  let twe = -1
  meas tran tws when v(win)=$&vh rise=$kw > /dev/null
  meas tran twe when v(win)=$&vh fall=$kw > /dev/null
* CLK_OUT: first rising edge in the window, and the whole periods that fit in it
  let tc1 = -1
  let tc2 = -1
  meas tran tc1 when v(clk_out)=$&vh rise=1 td=$&tws > /dev/null
  meas tran tc2 when v(clk_out)=$&vh rise=2 td=$&tws > /dev/null
  let nc = floor((twe - tc1)/(tc2 - tc1))
  let nc1 = nc + 1
  let tcn = -1
  meas tran tcn when v(clk_out)=$&vh rise=$&nc1 td=$&tws > /dev/null
  let fclk = nc/(tcn - tc1)
* TAP (ring): the same over the same window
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
    echo "ERROR: window $kw: f(TAP) $&ftap Hz and 2 f(CLK_OUT) disagree by more than 0.1 percent"
  end
* the count, read 1 ns after DONE rose
  let tdn = -1
  meas tran tdn when v(done)=$&vh rise=$&ndone > /dev/null
  let tread = tdn + 1e-9
  let cnt = -1
  meas tran cnt find v(count) at=$&tread > /dev/null
* COUNT still holds the result 30 ns after TM fell (issue 4 case 2), and DONE fell with TM (10 ps after)
  let tlow = ttf + 30e-9
  let cheld = -1
  meas tran cheld find v(count) at=$&tlow > /dev/null
  let tlow = ttf + 10e-12
  let dlow = -1
  meas tran dlow find v(done) at=$&tlow > /dev/null
* and DONE was low just after TM rose (no stale DONE from the last measurement, R3)
  let thi = ttm + 10e-12
  let dhi = -1
  meas tran dhi find v(done) at=$&thi > /dev/null
  if cheld ne cnt | dlow > 0.5 | dlow < 0 | dhi > 0.5 | dhi < 0
    let bad = 1
    echo "ERROR: window $kw: COUNT not held ($&cheld), or DONE not low after TM fell ($&dlow) or rose ($&dhi)"
  end
  let err = abs(cnt - fclk*160e-9)
  if err > errmax
    let errmax = err
  end
  if ttm < 0 | ttf < 0 | tws < 0 | twe < 0 | tc1 < 0 | tc2 < 0 | tcn < 0 | tt1 < 0 | tt2 < 0 | ttn < 0 | tdn < 0 | cnt < 0
    let bad = 1
    echo "ERROR: window $kw: a measure found nothing"
  end
  if ndone eq 2
    let cnt_before = cnt
  end
* phase of TM's edge (its mid-point) in CKDIV's period: share of a period to the next CKDIV rise, for the log
  let tck = -1
  meas tran tck when v(ckdiv)=$&vh rise=1 td=$&ttm > /dev/null
  let phase = 1 - (tck - ttm)*fclk
  let lat = tdn - ttm
  echo "window $kw: count $&cnt, f(CLK_OUT) $&fclk Hz, f(TAP) $&ftap Hz, error $&err counts"
  echo "  TM rose at $&phase of the CKDIV period (0 at a CKDIV rise); DONE $&lat s after TM"
end
* the abort: its window (WIN's 5th rise) opened before TM fell, DONE stayed low through it, and COUNT kept
* the 4th result
let tae = tra + tabort
let twa = -1
meas tran twa when v(win)=$&vh rise=3 > /dev/null
let dmax = -1
meas tran dmax max v(done) from=$&tra to=$&tae > /dev/null
let tah = tae + te + 30e-9
let cab = -1
meas tran cab find v(count) at=$&tah > /dev/null
let c4 = cnt_before
if twa < tra | twa > tae | dmax > 0.5 | dmax < 0 | cab ne c4
  let bad = 1
  echo "ERROR: the abort was not in mid-window, or DONE rose, or COUNT changed ($&cab against $&c4)"
end
if bad
  let errmax = 1000
end
let f_mhz = fclk/1e6
echo "count = $&cnt"
echo "f_mhz = $&f_mhz"
echo "count_err = $&errmax"
.endc
