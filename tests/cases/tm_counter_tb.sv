// tm_counter_tb: directed bench of rtl/tm_counter.sv (first cut; the fuller `logic` bench comes later).
// Checks: counts at known CKDIV frequencies within +-1 of f x 160 ns, at several TM phases;
// COUNT held after TM falls (issue 4 case 2); DONE falls with TM; abort mid-window then re-entry;
// CKDIV dead gives COUNT = 0 with DONE, and a revived CKDIV measures again; saturation at 1023;
// TM held high after DONE changes nothing. Prints 'N passed, N failed' as its last line.
// Run: iverilog -g2012 -o tb.vvp tests/cases/tm_counter_tb.sv rtl/tm_counter.sv && vvp tb.vvp

`timescale 1ns/1ps

module tm_counter_tb;
    logic       ckdiv = 1'b0, ref_clk = 1'b0, tm = 1'b0;
    logic [9:0] count;
    logic       done;
    int         passed = 0, failed = 0;

    tm_counter dut (.CKDIV(ckdiv), .REF_CLK(ref_clk), .TM(tm), .COUNT(count), .DONE(done));

    // 50 MHz tester reference
    always #10 ref_clk = ~ref_clk;

    // CKDIV: half period in ns; alive = 0 stops it (dead ring)
    real half_ns = 2.0833;
    bit  alive   = 1'b1;
    always begin
        #(half_ns);
        if (alive) ckdiv = ~ckdiv;
    end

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

    // Watchdog: a hung handshake fails the bench instead of stalling it.
    initial begin
        #50000;
        failed++;
        $display("FAIL: watchdog at %0t ns", $time);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial begin
        bit rose;
        logic [9:0] held;
        #95;                                 // TM = 0 from t = 0: both domains in reset

        // Known frequencies, TM entered at fractions of the CKDIV period and of REF.
        measure(240.0, 0.00, "240 MHz, phase 0");      drop_tm("240 MHz, phase 0");
        measure(240.0, 1.04, "240 MHz, phase 1/4");    drop_tm("240 MHz, phase 1/4");
        measure(240.0, 2.08, "240 MHz, phase 1/2");    drop_tm("240 MHz, phase 1/2");
        measure(240.0, 3.13, "240 MHz, phase 3/4");    drop_tm("240 MHz, phase 3/4");
        measure(150.0, 0.37, "150 MHz");               drop_tm("150 MHz");
        measure(700.0, 0.51, "700 MHz");

        // TM stays high after DONE: nothing changes (one measurement per TM rising edge).
        held = count;
        half_ns = 1000.0 / 300.0 / 2.0;
        #1000;
        check(done === 1'b1 && count === held, "TM held high: COUNT and DONE unchanged");
        drop_tm("700 MHz");

        // Abort mid-window, then re-entry.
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

        // Dead CKDIV: COUNT = 0 with DONE.
        alive = 1'b0;
        #50 tm = 1'b1;
        wait_done(2000, rose);
        check(rose && count === 10'd0, "CKDIV dead: DONE with COUNT = 0");
        drop_tm("CKDIV dead");

        // CKDIV dies mid-window: time-out, COUNT = 0 with DONE.
        alive = 1'b1;
        half_ns = 1000.0 / 240.0 / 2.0;
        tm = 1'b1;
        wait (dut.win_ref === 1'b1);
        #60 alive = 1'b0;
        wait_done(2000, rose);
        check(rose && count === 10'd0, "CKDIV dies in the window: DONE with COUNT = 0");
        drop_tm("CKDIV died");

        // Revived: measures again.
        alive = 1'b1;
        measure(333.0, 1.3, "CKDIV revived at 333 MHz"); drop_tm("revived");

        // Saturation: 10 GHz x 160 ns = 1600 > 1023.
        measure(10000.0, 0.2, "saturation at 10 GHz");
        check(count === 10'd1023, "saturation: COUNT = 1023");
        drop_tm("saturation");

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule
