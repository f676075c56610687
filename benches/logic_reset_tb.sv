// =========================================================================================
// logic_reset_tb.sv    Counter outputs known after RST_N, before any clock
// =========================================================================================
// Prints one line for each case with an unknown output bit, then 'reset_unknown_bits = N', the
// X and Z bits of COUNT and DONE summed over all cases.

`timescale 1ns/1ps

module logic_reset_tb;
    // ---- cases --------------------------------------------------------------------------
    // Each instance powers up with every register unknown. Both clocks stand still at their
    // case's level from the start; TM is 0, 1 or x from the start. RST_N falls from unknown or
    // from 1 at 5 ns, or is low from the start.
    localparam int N_CASES = 36;
    logic [9:0] count [N_CASES];
    logic       done  [N_CASES];

    for (genvar c = 0; c < N_CASES; c++) begin : g_case
        localparam logic CK_LEVEL  = c[0];
        localparam logic REF_LEVEL = c[1];
        localparam int   TM_CASE   = (c / 4) % 3;
        localparam int   RST_CASE  = c / 12;

        logic ckdiv   = CK_LEVEL;
        logic ref_clk = REF_LEVEL;
        logic tm      = (TM_CASE == 0) ? 1'b0 : (TM_CASE == 1) ? 1'b1 : 1'bx;
        logic rst_n   = (RST_CASE == 2) ? 1'b0 : 1'bx;
        wire  [9:0] c_count;
        wire        c_done;

        tm_counter u_dut (.CKDIV(ckdiv), .REF_CLK(ref_clk), .RST_N(rst_n), .TM(tm),
                          .COUNT(c_count), .DONE(c_done));

        initial begin
            if (RST_CASE == 1) rst_n = 1'b1;
            #5 rst_n = 1'b0;
        end
        assign count[c] = c_count;
        assign done[c]  = c_done;
    end

    // ---- judge, 1 ns after RST_N, no clock edge since -----------------------------------
    initial begin
        int total;
        total = 0;
        #6;
        for (int c = 0; c < N_CASES; c++) begin
            int n;
            n = 0;
            for (int i = 0; i < 10; i++) if (count[c][i] !== 1'b0 && count[c][i] !== 1'b1) n++;
            if (done[c] !== 1'b0 && done[c] !== 1'b1) n++;
            if (n > 0) begin
                string tm_s, rst_s;
                tm_s  = ((c / 4) % 3 == 2) ? "x" : ((c / 4) % 3 == 1) ? "1" : "0";
                rst_s = (c / 12 == 0) ? "from x" : (c / 12 == 1) ? "from 1" : "low from the start";
                $display("FAIL: CKDIV at %0d, REF_CLK at %0d, TM %s, RST_N %s: %0d unknown bits (COUNT %b, DONE %b)",
                         c % 2, (c / 2) % 2, tm_s, rst_s, n, count[c], done[c]);
            end
            total += n;
        end
        $display("cases = %0d", N_CASES);
        $display("reset_unknown_bits = %0d", total);
        $finish;
    end
endmodule
