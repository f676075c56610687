// =========================================================================================
// tm_counter_tb.sv    Directed bench of the test-mode counter
// =========================================================================================
// Prints 'N passed, N failed' as its last line, and 'reset_unknown_bits = N' after the reset
// that comes before any clock.

`timescale 1ns/1ps

module tm_counter_tb;
    // inputs start unknown, as at power-up
    logic       ckdiv = 1'b0, ref_clk = 1'b0;
    logic       tm, rst_n;
    logic [9:0] count;
    logic       done;
    int         passed = 0, failed = 0;

    tm_counter dut (.CKDIV(ckdiv), .REF_CLK(ref_clk), .RST_N(rst_n), .TM(tm), .COUNT(count),
                    .DONE(done));

    // ---- clocks -------------------------------------------------------------------------
    // 50 MHz tester reference; ref_on = 0 holds it low
    bit ref_on = 1'b0;
    always begin
        #10;
        if (ref_on) ref_clk = ~ref_clk;
    end

    // CKDIV: half period in ns; alive = 0 stops it (dead ring)
    real half_ns = 2.0833;
    bit  alive   = 1'b0;
    always begin
        #(half_ns);
        if (alive) ckdiv = ~ckdiv;
    end

    // output bits that are x or z
    function automatic int unknown_bits();
        int n = 0;
        for (int i = 0; i < 10; i++) if (count[i] !== 1'b0 && count[i] !== 1'b1) n++;
        if (done !== 1'b0 && done !== 1'b1) n++;
        return n;
    endfunction

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL at %0t ns: %s (COUNT %0d, DONE %0b)", $time, what, count, done);
        end
    endtask

    // Wait for DONE, at most max_ns; returns 1 if DONE rose.
    task automatic wait_done(input int max_ns, output bit rose);
        rose = 1'b0;
        for (int i = 0; i < max_ns; i++) begin
            #1;
            if (done === 1'b1) begin rose = 1'b1; break; end
        end
    endtask

    // One full measurement: TM rises after phase_ns, DONE awaited, COUNT compared with f x 160 ns.
    task automatic measure(input real f_mhz, input real phase_ns, input string what);
        bit   rose;
        real  expect_count, err;
        half_ns = 1000.0 / f_mhz / 2.0;
        #(phase_ns);
        tm = 1'b1;
        #1 check(done === 1'b0, {what, ": DONE low just after TM rises"});
        wait_done(2000, rose);
        check(rose, {what, ": DONE rises"});
        expect_count = f_mhz * 0.160;
        if (expect_count > 1023.0) expect_count = 1023.0;
        err = (count > expect_count) ? count - expect_count : expect_count - count;
        check(err <= 1.0, $sformatf("%s: COUNT %0d against %0.2f +-1", what, count, expect_count));
        $display("%s: COUNT %0d, expected %0.2f", what, count, expect_count);
    endtask

    task automatic drop_tm(input string what);
        logic [9:0] held;
        held = count;
        tm   = 1'b0;
        #0.001;
        check(done === 1'b0, {what, ": DONE falls with TM"});
        #200;
        check(count === held, {what, ": COUNT held after TM falls"});
        check(done === 1'b0, {what, ": DONE stays low while TM = 0"});
    endtask

    // a hung handshake fails the bench instead of stalling it
    initial begin
        #60000;
        failed++;
        $display("FAIL: watchdog at %0t ns", $time);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial begin
        bit rose;
        int unknown;
        logic [9:0] held;

        // ---- power-up reset, before any clock -------------------------------------------
        rst_n = 1'b1;
        #2;
        check(unknown_bits() > 0, "power-up: the outputs are unknown before RST_N");
        rst_n = 1'b0;
        #1;
        unknown = unknown_bits();
        $display("reset_unknown_bits = %0d", unknown);
        check(unknown == 0 && count === 10'd0 && done === 1'b0,
              "RST_N before any clock: COUNT = 0 and DONE = 0, no unknown bit");
        tm = 1'b0;
        ref_on = 1'b1;
        alive  = 1'b1;
        #40 rst_n = 1'b1;
        #52;

        // ---- counts at known frequencies and TM phases ----------------------------------
        measure(240.0, 0.00, "240 MHz, phase 0");      drop_tm("240 MHz, phase 0");
        measure(240.0, 1.04, "240 MHz, phase 1/4");    drop_tm("240 MHz, phase 1/4");
        measure(240.0, 2.08, "240 MHz, phase 1/2");    drop_tm("240 MHz, phase 1/2");
        measure(240.0, 3.13, "240 MHz, phase 3/4");    drop_tm("240 MHz, phase 3/4");
        measure(150.0, 0.37, "150 MHz");               drop_tm("150 MHz");
        measure(700.0, 0.51, "700 MHz");

        // TM held high after DONE: one measurement per TM rising edge
        held = count;
        half_ns = 1000.0 / 300.0 / 2.0;
        #1000;
        check(done === 1'b1 && count === held, "TM held high: COUNT and DONE unchanged");
        drop_tm("700 MHz");

        // ---- abort mid-window, then re-entry --------------------------------------------
        half_ns = 1000.0 / 480.0 / 2.0;
        tm = 1'b1;
        wait (dut.win_ref === 1'b1);
        #77;                                 // about half the window
        held = count;
        tm = 1'b0;
        #0.001;
        check(done === 1'b0, "abort: DONE falls with TM");
        check(count === held, "abort: COUNT keeps the last completed result");
        #100;
        measure(480.0, 0.7, "re-entry after abort at 480 MHz");
        drop_tm("re-entry");

        // ---- dead CKDIV: COUNT = 0 with DONE --------------------------------------------
        alive = 1'b0;
        #50 tm = 1'b1;
        wait_done(2000, rose);
        check(rose && count === 10'd0, "CKDIV dead: DONE with COUNT = 0");
        drop_tm("CKDIV dead");

        // CKDIV dies in the window: time-out
        alive = 1'b1;
        half_ns = 1000.0 / 240.0 / 2.0;
        tm = 1'b1;
        wait (dut.win_ref === 1'b1);
        #60 alive = 1'b0;
        wait_done(2000, rose);
        check(rose && count === 10'd0, "CKDIV dies in the window: DONE with COUNT = 0");
        drop_tm("CKDIV died");

        // revived: measures again
        alive = 1'b1;
        measure(333.0, 1.3, "CKDIV revived at 333 MHz"); drop_tm("revived");

        // saturation: 10 GHz x 160 ns = 1600 counts
        measure(10000.0, 0.2, "saturation at 10 GHz");
        check(count === 10'd1023, "saturation: COUNT = 1023");
        drop_tm("saturation");

        // ---- RST_N clears COUNT, TM = 0 keeps it ----------------------------------------
        measure(400.0, 0.9, "before RST_N at 400 MHz");
        drop_tm("before RST_N");
        check(count !== 10'd0, "TM = 0 keeps a non-zero COUNT");
        rst_n = 1'b0;
        #0.001;
        check(count === 10'd0 && done === 1'b0, "RST_N clears COUNT at once, clocks running");
        #50 rst_n = 1'b1;
        #60;
        check(count === 10'd0 && done === 1'b0, "RST_N released: COUNT stays 0 while TM = 0");
        measure(300.0, 1.7, "after RST_N at 300 MHz");

        // RST_N in mid-window with TM high: all cleared; a new measurement follows its release
        drop_tm("after RST_N");
        half_ns = 1000.0 / 550.0 / 2.0;
        tm = 1'b1;
        wait (dut.win_ref === 1'b1);
        #80 rst_n = 1'b0;
        #0.001;
        check(count === 10'd0 && done === 1'b0, "RST_N in mid-window: COUNT = 0, DONE = 0");
        #30 rst_n = 1'b1;
        wait_done(2000, rose);
        check(rose && (count > 86 && count < 90), $sformatf("measurement after RST_N with TM high: COUNT %0d against 88 +-1", count));
        drop_tm("RST_N in mid-window");

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule
