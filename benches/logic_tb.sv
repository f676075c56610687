// =========================================================================================
// logic_tb.sv    Self-checking bench of the counter on the DCO model
// =========================================================================================
// Prints one line for each failed check, then 'checks = N' and 'failures = N'.

`timescale 1ns/1ps

module logic_tb;
    // ---- macro: the model's CKDIV clocks the counter ------------------------------------
    // TM and RST_N start unknown, as at power-up
    logic       en   = 1'b0;
    logic [5:0] code = 6'd31;
    logic       ref_clk = 1'b0;
    logic       tm, rst_n;
    wire        clk_out, ckdiv;
    wire  [9:0] count;
    wire        done;

    // MODEL_TABLE, when defined, names the model's corner table; else the model's own default.
    // It is a macro because this Icarus cannot pass a parameter on to a string parameter.
`ifdef MODEL_TABLE
    silringclockgen_model #(.TABLE(`MODEL_TABLE)) u_model (.EN(en), .CODE(code), .CLK_OUT(clk_out),
                                                          .CKDIV(ckdiv));
`else
    silringclockgen_model u_model (.EN(en), .CODE(code), .CLK_OUT(clk_out), .CKDIV(ckdiv));
`endif
    tm_counter u_dut (.CKDIV(ckdiv), .REF_CLK(ref_clk), .RST_N(rst_n), .TM(tm), .COUNT(count),
                      .DONE(done));

    // ---- tester reference ---------------------------------------------------------------
    // 50 MHz; ref_on = 0 holds it at its present level
    real ref_ns = 20.0;
    bit  ref_on = 1'b0;
    always begin
        #(ref_ns / 2.0);
        if (ref_on) ref_clk = ~ref_clk;
    end

    // ---- tally --------------------------------------------------------------------------
    int  seed     = 20261225;                // fixed seed
    int  checks   = 0, failures = 0;
    real err_max  = 0.0;
    bit  garbage  = 1'b1;                    // registers hold deposited values, before RST_N

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.3f ns: %s (COUNT %0d, DONE %b, TM %b, RST_N %b, code %0d)",
                     $realtime, what, count, done, tm, rst_n, code);
        end
    endtask

    function automatic real urand(input real lo, input real hi);
        int unsigned r;
        r = $random(seed);
        return lo + (hi - lo) * (r % 1000000) / 1000000.0;
    endfunction

    function automatic int unknown_bits();
        int n = 0;
        for (int i = 0; i < 10; i++) if (count[i] !== 1'b0 && count[i] !== 1'b1) n++;
        if (done !== 1'b0 && done !== 1'b1) n++;
        return n;
    endfunction

    // ---- count window, seen from the bench ----------------------------------------------
    // The window is the counter's REF-domain win_ref; CKDIV's rising edges inside it give the
    // model's own frequency over the same window.
    real t_win_rise, t_win_fall, t_first, t_last;
    int  n_edges = 0, n_windows = 0;
    always @(posedge u_dut.win_ref) begin
        t_win_rise = $realtime;
        n_edges    = 0;
        n_windows++;
    end
    always @(negedge u_dut.win_ref) t_win_fall = $realtime;
    always @(posedge ckdiv)
        if (u_dut.win_ref === 1'b1) begin
            if (n_edges == 0) t_first = $realtime;
            t_last = $realtime;
            n_edges++;
        end

    // ---- monitors of DONE and COUNT -----------------------------------------------------
    real t_done_rise = -1.0;
    int  done_rises  = 0;                    // since TM rose or RST_N was released
    always @(posedge tm)    done_rises = 0;
    always @(posedge rst_n) done_rises = 0;

    always @(posedge done) begin
        t_done_rise = $realtime;
        done_rises++;
        if (!garbage) begin
            check(tm === 1'b1 && rst_n === 1'b1, "DONE rises only while TM = 1 and RST_N = 1");
            check(done_rises == 1, "DONE rises once a measurement");
        end
    end

    // DONE falls with TM; RST_N clears COUNT and DONE at once, with or without clocks
    always @(negedge tm)
        if (!garbage && rst_n === 1'b1) begin
            #0.001 check(done === 1'b0, "DONE falls with TM");
        end
    always @(negedge rst_n)
        if (!garbage) begin
            #0.001 check(count === 10'd0 && done === 1'b0, "RST_N clears COUNT and DONE at once");
        end

    // COUNT moves only as DONE rises, or to 0 under RST_N; no output bit is ever unknown
    always @(count)
        if (!garbage) begin
            if (rst_n === 1'b0) check(count === 10'd0, "COUNT under RST_N is 0");
            else begin
                real t_change;
                t_change = $realtime;
                #0.001 check(t_done_rise == t_change, "COUNT changes only as DONE rises");
            end
        end
    always @(count or done)
        if (!garbage) check(unknown_bits() == 0, "no output bit unknown after RST_N");

    // ---- clock gate and release ---------------------------------------------------------
    // The gated clock moves only with CKDIV, so it carries whole CKDIV pulses. After TM and RST_N
    // are both high, its first edge waits for the two-flop release (third CKDIV edge), and the
    // window waits for that edge and for the REF side's own release.
    real t_ck_rise = -1.0, t_ck_fall = -1.0;
    int  ck_since_run = 0, ref_since_run = 0;
    bit  running = 1'b0, gated_seen = 1'b0;
    always @(posedge ckdiv)  begin t_ck_rise = $realtime; ck_since_run++;  end
    always @(negedge ckdiv)  t_ck_fall = $realtime;
    always @(posedge ref_clk) ref_since_run++;
    always @(tm or rst_n)
        if (tm === 1'b1 && rst_n === 1'b1) begin
            if (!running) begin
                running       = 1'b1;
                gated_seen    = 1'b0;
                ck_since_run  = 0;
                ref_since_run = 0;
            end
        end else running = 1'b0;

    always @(posedge u_dut.gclk)
        if (!garbage) begin
            real t_edge;
            t_edge = $realtime;
            if (!gated_seen)
                check(ck_since_run >= 3, $sformatf("first gated edge at CKDIV edge %0d after TM and RST_N, not before the third",
                                                   ck_since_run));
            gated_seen = 1'b1;
            #0.001 check(t_ck_rise == t_edge, "the gated clock rises only with CKDIV");
        end
    always @(negedge u_dut.gclk)
        if (!garbage) begin
            real t_edge;
            t_edge = $realtime;
            #0.001 check(t_ck_fall == t_edge, "the gated clock falls only with CKDIV");
        end
    always @(posedge u_dut.win_ref)
        if (!garbage) begin
            check(gated_seen, "the window opens only after the CKDIV side has left reset");
            check(ref_since_run >= 3, $sformatf("window opens at REF edge %0d after TM and RST_N, not before the third",
                                                ref_since_run));
        end

    // ---- handshakes ---------------------------------------------------------------------
    // Each crossing takes two flops: the window reaches the count on the third gated edge after
    // it opens, RDY the window and ACK DONE on the third REF edge. The count stands still once
    // ACK is up, so that COUNT loads a settled value.
    int gated_since_win = 0, ref_since_rdy = 0, ref_since_ack = 0;
    bit first_step = 1'b0;
    always @(posedge u_dut.gclk)  gated_since_win++;
    always @(posedge ref_clk)     begin ref_since_rdy++; ref_since_ack++; end
    always @(posedge u_dut.ck_rdy) ref_since_rdy = 0;
    always @(posedge u_dut.ck_ack) ref_since_ack = 0;
    always @(posedge u_dut.win_ref) begin
        gated_since_win = 0;
        first_step      = 1'b1;
    end
    // The count is the low nibble, its registered carry and the high six bits, so the count of
    // the window is whole one gated edge after the window's last: with ACK, not before.
    wire [9:0] ck_count = {u_dut.ck_count_hi, u_dut.ck_count_lo};
    always @(posedge u_dut.gclk)
        if (!garbage) begin
            logic [9:0] count_before;
            logic       ack_before;
            count_before = ck_count;
            ack_before = u_dut.ck_ack;
            #0.001;
            if (ck_count !== count_before && ck_count !== 10'd0) begin
                check(ack_before !== 1'b1, "the count stands still once ACK is up");
                if (first_step)
                    check(gated_since_win >= 3, $sformatf("the count starts on gated edge %0d of the window, not before the third",
                                                          gated_since_win));
                first_step = 1'b0;
            end
        end
    always @(posedge u_dut.win_ref)
        if (!garbage)
            check(ref_since_rdy >= 3, $sformatf("the window opens on REF edge %0d after RDY, not before the third",
                                                ref_since_rdy));
    always @(posedge done)
        if (!garbage && u_dut.ck_ack === 1'b1)
            check(ref_since_ack >= 3, $sformatf("DONE rises on REF edge %0d after ACK, not before the third",
                                                ref_since_ack));

    // ---- measurement --------------------------------------------------------------------
    // Waits for DONE, at most max_ns; rose = 1 if it came.
    task automatic wait_done(input real max_ns, output bit rose);
        rose = 1'b0;
        for (real t = 0.0; t < max_ns; t += 1.0) begin
            #1;
            if (done === 1'b1) begin rose = 1'b1; break; end
        end
    endtask

    // The window is complete; COUNT against f x window, f from CKDIV's edges in the window.
    // steady = 1: REF ran throughout, so the window must be 8 REF cycles and the expected count
    // is f x 8 x T_REF; otherwise f x the window's own length.
    real f_last_ghz;
    task automatic judge(input string what, input bit steady);
        real f_ghz, span, expect_count, err;
        span = t_win_fall - t_win_rise;
        if (steady)
            check(span > 8.0 * ref_ns - 0.002 && span < 8.0 * ref_ns + 0.002,
                  $sformatf("%s: window %0.3f ns, 8 REF cycles", what, span));
        check(n_edges >= 2, $sformatf("%s: %0d CKDIV edges in the window", what, n_edges));
        if (n_edges < 2) return;
        f_ghz        = (n_edges - 1) / (t_last - t_first);
        f_last_ghz   = f_ghz;
        expect_count = f_ghz * (steady ? 8.0 * ref_ns : span);
        if (expect_count >= 1024.0) begin
            check(count === 10'd1023, $sformatf("%s: COUNT %0d, saturated at 1023 (f x window %0.2f)",
                                                what, count, expect_count));
        end else begin
            err = (count > expect_count) ? count - expect_count : expect_count - count;
            if (err > err_max) err_max = err;
            check(err <= 1.0, $sformatf("%s: COUNT %0d against %0.3f within 1", what, count,
                                        expect_count));
        end
    endtask

    // TM is high, or RST_N was just released with TM high: DONE and a counted window. open = 1
    // when the window had already opened as the task began.
    task automatic finish(input string what, input bit steady, input int open = 0);
        bit rose;
        int windows_before;
        windows_before = n_windows;
        wait_done(64.0 * ref_ns + 200.0, rose);
        check(rose, {what, ": DONE rises"});
        if (!rose) return;
        check(n_windows == windows_before + 1 - open && u_dut.win_ref === 1'b0,
              {what, ": one whole window a measurement"});
        judge(what, steady);
    endtask

    // One measurement: TM rises at a random phase of both clocks
    task automatic measure(input string what);
        #(urand(0.0, ref_ns));
        tm = 1'b1;
        #0.001 check(done === 1'b0, {what, ": DONE low as TM rises"});
        finish(what, 1'b1);
    endtask

    task automatic drop_tm(input real low_ns);
        tm = 1'b0;
        #(low_ns);
    endtask

    // TM high and DONE up: nothing moves while TM stays high
    task automatic hold_after_done(input string what, input real ns);
        logic [9:0] held;
        held = count;
        #(ns);
        check(done === 1'b1 && count === held, {what, ": COUNT and DONE held while TM stays high"});
    endtask

    // ---- random start state -------------------------------------------------------------
    // Every register of the counter at a random value; RST_N must clear what matters. The kit
    // cell's gate latch is a primitive and cannot be set from here. The synchronisers go first:
    // a domain whose synchroniser then holds its reset has its registers at zero, as a held
    // asynchronous reset keeps them, and a deposit there would stay in the simulator.
    task automatic scramble();
        int r;
        garbage = 1'b1;
        u_dut.ck_sync      = $random(seed);
        u_dut.ref_sync     = $random(seed);
        u_dut.por_sync     = $random(seed);
        if (u_dut.ck_sync[1] === 1'b1) begin
            u_dut.ck_win_sync  = $random(seed);
            u_dut.ck_rdy       = $random(seed);
            u_dut.ck_seen      = $random(seed);
            u_dut.ck_ack       = $random(seed);
            u_dut.ck_count_lo  = $random(seed);
            u_dut.ck_carry     = $random(seed);
            u_dut.ck_count_hi  = $random(seed);
            u_dut.ck_over      = $random(seed);
        end
        if (u_dut.ref_sync[1] === 1'b1) begin
            u_dut.ref_rdy_sync = $random(seed);
            u_dut.ref_ack_sync = $random(seed);
            u_dut.timer        = $random(seed);
            u_dut.win_ref      = $random(seed);
            u_dut.DONE         = $random(seed);
            r = $random(seed) & 3;
            case (r)
                0:       u_dut.state = u_dut.S_WAIT_RDY;
                1:       u_dut.state = u_dut.S_WINDOW;
                2:       u_dut.state = u_dut.S_WAIT_ACK;
                default: u_dut.state = u_dut.S_DONE;
            endcase
        end
        if (u_dut.por_sync[1] === 1'b1) u_dut.COUNT = $random(seed);
    endtask

    // RST_N falls just after the scramble, before any clock edge can move the registers. The
    // scramble comes with TM = 1 and RST_N = 1: a register held in reset cannot hold a random
    // value, and a deposit under a held reset would stay in the simulator.
    task automatic scramble_and_reset(input string what);
        scramble();
        #0.001 rst_n = 1'b0;
        #0.001;
        check(count === 10'd0 && done === 1'b0, {what, ": RST_N clears COUNT and DONE from a random state"});
        garbage = 1'b0;
    endtask

    // ---- a hung handshake fails the bench instead of stalling it ------------------------
    initial begin
        #400000;
        check(1'b0, "watchdog: the sequence did not finish");
        $display("count_err_max = %0.3f", err_max);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // ---- sequence -----------------------------------------------------------------------
    initial begin
        bit   rose;
        real  f63_ghz, t_sat;
        logic [9:0] held;

        // power-up: random registers, TM unknown, RST_N before any clock; then both clocks start
        scramble_and_reset("power-up");
        tm     = 1'b0;
        en     = 1'b1;
        ref_on = 1'b1;
        #50 rst_n = 1'b1;
        #53;

        // ---- codes at both ends and between ---------------------------------------------
        code = 6'd0;  measure("code 0");  drop_tm(urand(20.0, 200.0));
        code = 6'd63; measure("code 63"); f63_ghz = f_last_ghz;
        hold_after_done("code 63", 500.0);
        drop_tm(urand(20.0, 200.0));
        for (int i = 0; i < 8; i++) begin
            code = $random(seed);
            measure($sformatf("code %0d", code));
            drop_tm(urand(20.0, 200.0));
        end

        // ---- back-to-back: TM low for under a CKDIV cycle to about one REF cycle --------
        for (int i = 0; i < 12; i++) begin
            code = (i % 3 == 0) ? 6'd0 : (i % 3 == 1) ? 6'd63 : 6'($random(seed));
            tm   = 1'b1;
            finish($sformatf("back-to-back %0d, code %0d", i, code), 1'b1);
            tm = 1'b0;
            #(urand(0.2, 25.0));
        end

        // ---- abort in mid-window, before it, and while waiting for ACK; then re-entry ---
        code = 6'd40;
        for (int i = 0; i < 3; i++) begin
            held = count;
            #(urand(0.0, ref_ns));
            tm = 1'b1;
            wait (u_dut.win_ref === 1'b1);
            #(urand(5.0, 150.0));
            tm = 1'b0;
            #200;
            check(done === 1'b0 && count === held, $sformatf("abort %0d in mid-window: DONE low, COUNT kept", i));
            measure($sformatf("re-entry after abort %0d", i));
            drop_tm(urand(20.0, 100.0));
        end
        held = count;
        tm = 1'b1;
        #(urand(1.0, 40.0)) tm = 1'b0;
        #100 check(done === 1'b0 && count === held, "abort before the window: DONE low, COUNT kept");
        tm = 1'b1;
        wait (u_dut.win_ref === 1'b1);
        wait (u_dut.win_ref === 1'b0);
        #(urand(0.5, 8.0)) tm = 1'b0;
        #100 check(done === 1'b0 && count === held, "abort while waiting for ACK: DONE low, COUNT kept");
        measure("re-entry after the late abort"); drop_tm(50.0);

        // ---- REF_CLK stopped --------------------------------------------------------------
        // stopped before TM rises: nothing happens until it runs again, then a whole window
        code   = 6'd20;
        ref_on = 1'b0;
        held   = count;
        #(urand(1.0, 20.0)) tm = 1'b1;
        #400 check(done === 1'b0 && count === held && u_dut.win_ref === 1'b0,
                   "REF stopped as TM rises: no window, DONE low, COUNT kept");
        ref_on = 1'b1;
        finish("REF restarted after TM rose", 1'b1);
        drop_tm(60.0);

        // stopped in mid-window for 300 ns: the window stretches, and COUNT follows it
        tm = 1'b1;
        wait (u_dut.win_ref === 1'b1);
        #(urand(30.0, 100.0)) ref_on = 1'b0;
        held = count;
        #300 check(done === 1'b0 && count === held, "REF stopped in mid-window: DONE low, COUNT kept");
        ref_on = 1'b1;
        finish("REF stopped in mid-window", 1'b0, 1);
        drop_tm(60.0);

        // stopped: TM falls and RST_N clears, both without a REF edge
        tm = 1'b1;
        wait (u_dut.win_ref === 1'b1);
        #(urand(10.0, 100.0)) ref_on = 1'b0;
        #50 tm = 1'b0;                       // the monitor checks DONE
        #50 rst_n = 1'b0;                    // the monitor checks COUNT and DONE
        #30 rst_n = 1'b1;
        #100 check(count === 10'd0 && done === 1'b0, "REF stopped: COUNT stays 0 after RST_N");
        ref_on = 1'b1;
        #60;
        measure("after RST_N with REF stopped"); drop_tm(60.0);

        // ---- CKDIV dead (EN low), then revived --------------------------------------------
        en = 1'b0;
        #50;
        tm = 1'b1;
        begin
            int windows_before;
            windows_before = n_windows;
            wait_done(64.0 * ref_ns, rose);
            check(rose && count === 10'd0, "CKDIV dead as TM rises: DONE with COUNT = 0");
            check(n_windows == windows_before, "CKDIV dead as TM rises: no window opens");
        end
        drop_tm(60.0);
        en = 1'b1;
        #20;
        code = 6'd0;  measure("CKDIV revived, code 0");  drop_tm(60.0);

        // revived after TM rose, before the time-out: a whole measurement
        en = 1'b0;
        #50;
        code = 6'd63;
        tm   = 1'b1;
        #(urand(20.0, 80.0)) en = 1'b1;
        finish("CKDIV revived 20-80 ns after TM rose", 1'b1);
        drop_tm(60.0);

        // ---- EN falls while TM = 1 --------------------------------------------------------
        for (int i = 0; i < 3; i++) begin
            code = (i == 0) ? 6'd0 : (i == 1) ? 6'd63 : 6'd31;
            tm   = 1'b1;
            wait (u_dut.win_ref === 1'b1);
            #(urand(10.0, 120.0)) en = 1'b0;
            wait_done(64.0 * ref_ns, rose);
            check(rose && count === 10'd0, $sformatf("EN falls in mid-window, code %0d: DONE with COUNT = 0", code));
            drop_tm(60.0);
            en = 1'b1;
            #20;
        end
        // after DONE, with TM held: the result stays
        code = 6'd50;
        measure("before EN falls with TM held");
        en = 1'b0;
        hold_after_done("EN falls after DONE", 600.0);
        drop_tm(60.0);
        en = 1'b1;
        #20;
        measure("EN back"); drop_tm(60.0);

        // ---- saturation: REF slowed until the window holds more than 1023 edges ----------
        // just under the top (about 1010 counts), then over it at both ends of the code
        code  = 6'd63;
        t_sat = $floor(1010.0 / (8.0 * f63_ghz));
        ref_ns = t_sat;
        #(2.0 * ref_ns);
        measure("code 63 just under saturation");
        check(count !== 10'd1023, "code 63 just under saturation: below 1023");
        drop_tm(60.0);
        ref_ns = $ceil(1.5 * 1024.0 / (8.0 * f63_ghz));
        #(2.0 * ref_ns);
        measure("code 63 saturated"); drop_tm(60.0);
        code   = 6'd0;
        ref_ns = 4.0 * ref_ns;
        #(2.0 * ref_ns);
        measure("code 0 saturated");
        hold_after_done("code 0 saturated", 200.0);
        drop_tm(60.0);
        ref_ns = 20.0;
        #100;

        // ---- RST_N ------------------------------------------------------------------------
        // TM = 0 keeps COUNT, RST_N clears it (monitors), clocks running
        code = 6'd10;
        measure("before RST_N"); drop_tm(100.0);
        check(count !== 10'd0, "TM = 0 keeps a non-zero COUNT");
        rst_n = 1'b0;
        #50 rst_n = 1'b1;
        #100 check(count === 10'd0 && done === 1'b0, "RST_N released with TM = 0: COUNT stays 0");

        // RST_N in mid-window with TM high: a new measurement follows its release
        code = 6'd55;
        tm   = 1'b1;
        wait (u_dut.win_ref === 1'b1);
        #(urand(10.0, 150.0)) rst_n = 1'b0;
        #30 rst_n = 1'b1;
        finish("after RST_N in mid-window, TM held", 1'b1);
        drop_tm(60.0);

        // random states with both clocks running; TM high or low through RST_N's release
        for (int i = 0; i < 8; i++) begin
            code = $random(seed);
            tm   = 1'b1;
            #(urand(0.0, 30.0));
            scramble_and_reset($sformatf("random state %0d", i));
            tm = $random(seed);
            #(urand(2.0, 60.0)) rst_n = 1'b1;
            if (tm === 1'b1) finish($sformatf("random state %0d, TM held through RST_N", i), 1'b1);
            else             measure($sformatf("random state %0d, then TM", i));
            drop_tm(urand(20.0, 100.0));
        end

        $display("count_err_max = %0.3f", err_max);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
