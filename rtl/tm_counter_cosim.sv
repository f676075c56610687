// =========================================================================================
// tm_counter_cosim.sv    tm_counter for ngspice's d_cosim, with an unknown flag
// =========================================================================================
// Simulation only, not part of the synthesised macro. d_cosim maps one input and one output
// vector, most significant bit first, so the first node of the instance's list is din[3] and
// dout[13]. WIN is the counter's window in the REF domain, over which a bench measures CLK_OUT's
// frequency. WINC is the count enable, the window after its CKDIV synchroniser: the counter adds
// one on each gated CKDIV rise at which WINC was already high, so a bench counts the CKDIV rises
// that WINC encloses and compares them with COUNT.

`timescale 1ns/1ps

module tm_counter_cosim (
    input  logic [3:0]  din,                // {RST_N, TM, REF_CLK, CKDIV}
    output logic [13:0] dout                // {UNKNOWN, WINC, WIN, DONE, COUNT[9:0]}
);
    logic [9:0] count;
    logic       done;

    tm_counter u_dut (
        .CKDIV  (din[0]),
        .REF_CLK(din[1]),
        .TM     (din[2]),
        .RST_N  (din[3]),
        .COUNT  (count),
        .DONE   (done)
    );

    // ---- outputs ------------------------------------------------------------------------
    // This ngspice's Icarus shim hands a Verilog 1 and an x over alike, both as UNKNOWN, so an x
    // cannot reach the bench as itself. Each bit therefore leaves as a clean 0 or 1, and UNKNOWN
    // is 1 while any of them is x or z; a bench voids its run when it sees UNKNOWN high.
    logic [12:0] bits;
    assign bits = {u_dut.ck_win_sync[1], u_dut.win_ref, done, count};

    for (genvar i = 0; i < 13; i++) begin : g_bit
        assign dout[i] = (bits[i] === 1'b1);
    end
    assign dout[13] = (^bits === 1'bx);
endmodule
