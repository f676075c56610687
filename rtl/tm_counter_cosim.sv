// =========================================================================================
// tm_counter_cosim.sv    tm_counter for ngspice's d_cosim, with an unknown flag
// =========================================================================================
// Simulation only, not part of the synthesised macro. d_cosim maps one input and one output
// vector, most significant bit first, so the first node of the instance's list is din[3] and
// dout[12]. WIN is the counter's window, brought out so that a bench measures CLK_OUT over
// exactly the window that was counted.

`timescale 1ns/1ps

module tm_counter_cosim (
    input  logic [3:0]  din,                // {RST_N, TM, REF_CLK, CKDIV}
    output logic [12:0] dout                // {UNKNOWN, WIN, DONE, COUNT[9:0]}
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
    logic [11:0] bits;
    assign bits = {u_dut.win_ref, done, count};

    for (genvar i = 0; i < 12; i++) begin : g_bit
        assign dout[i] = (bits[i] === 1'b1);
    end
    assign dout[12] = (^bits === 1'bx);
endmodule
