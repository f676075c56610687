// =========================================================================================
// tm_counter_cosim_tb.sv    Unknown flag and count enable of the d_cosim wrapper
// =========================================================================================
// Prints 'N passed, N failed' as its last line.

`timescale 1ns/1ps

module tm_counter_cosim_tb;
    // TM and RST_N start unknown, as at power-up
    logic        ckdiv = 1'b0, ref_clk = 1'b0, tm, rst_n;
    logic [13:0] dout;
    int          passed = 0, failed = 0;

    tm_counter_cosim dut (.din({rst_n, tm, ref_clk, ckdiv}), .dout(dout));

    always #10   ref_clk = ~ref_clk;
    always #1.25 ckdiv   = ~ckdiv;

    // CKDIV rises enclosed by WINC, as the benches count them: WINC changes only at a CKDIV rise, so
    // its value at the fall before a rise is the count enable that the rise sees
    logic winc_before = 1'b0;
    int   enclosed    = 0;
    always @(negedge ckdiv) winc_before = dout[12];
    always @(posedge ckdiv) if (winc_before) enclosed++;

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL at %0t ns: %s (dout %b)", $time, what, dout);
        end
    endtask

    initial begin
        // ---- no reset yet: COUNT is unknown ---------------------------------------------
        rst_n = 1'b1;
        tm    = 1'b0;
        #1;
        check(dout[13] === 1'b1, "UNKNOWN high while COUNT is x");
        check(dout[9:0] === 10'd0, "an unknown COUNT bit leaves as a clean 0");
        check(!$isunknown(dout), "every output bit is 0 or 1");

        // ---- RST_N clears it ------------------------------------------------------------
        rst_n = 1'b0;
        #1;
        check(dout[13] === 1'b0, "UNKNOWN low after RST_N");
        #40 rst_n = 1'b1;

        // ---- a measurement at 400 MHz: 64 counts, UNKNOWN low throughout ----------------
        #20 enclosed = 0;
        tm = 1'b1;
        for (int i = 0; i < 600 && dout[10] !== 1'b1; i++) begin
            #1;
            if (dout[13] !== 1'b0) begin
                check(1'b0, "UNKNOWN low during a measurement");
                break;
            end
        end
        check(dout[10] === 1'b1, "DONE rises");
        check(dout[9:0] >= 10'd63 && dout[9:0] <= 10'd65, $sformatf("COUNT %0d against 64 +-1", dout[9:0]));
        check(dout[9:0] == 10'(enclosed), $sformatf("COUNT %0d equals the %0d CKDIV rises inside WINC", dout[9:0], enclosed));
        check(dout[12] === 1'b0 && dout[11] === 1'b0, "WINC and WIN low after the window");
        tm = 1'b0;
        #1;
        check(dout[10] === 1'b0 && dout[13] === 1'b0, "DONE falls with TM, UNKNOWN stays low");

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule
