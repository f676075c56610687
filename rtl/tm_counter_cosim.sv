// tm_counter_cosim: tm_counter for ngspice's d_cosim (Icarus, simulation="ivlng").
// One input and one output vector (d_cosim maps ports in order; a vector's bits come most significant first,
// so the first node of the instance's list is din[2] / dout[11]):
//   din  = {TM, REF_CLK, CKDIV}          (din[0] = CKDIV)
//   dout = {WIN, DONE, COUNT[9:0]}       (dout[9:0] = COUNT, dout[10] = DONE, dout[11] = WIN)
// WIN is the counter's REF-domain window (u_dut.win_ref), brought out for the bench only, so that the
// testmode bench measures CLK_OUT's frequency over exactly the window that was counted.
// Every output passes through (x === 1): x and z leave as 0. The Icarus shim of this ngspice hands a 1 and an
// x over alike (both UNKNOWN), so the bench's DAC reads UNKNOWN as 1 and must never be sent an x (the
// counter's flops are x until TM = 0 has reset them; COUNT until its first measurement).
// Simulation only: not part of the synthesised macro.
// Build: iverilog -g2012 -o build/tm_counter.vvp rtl/tm_counter_cosim.sv rtl/tm_counter.sv

`timescale 1ns/1ps

module tm_counter_cosim (
    input  logic [2:0]  din,
    output logic [11:0] dout
);
    logic [9:0] count;
    logic       done;

    tm_counter u_dut (
        .CKDIV  (din[0]),
        .REF_CLK(din[1]),
        .TM     (din[2]),
        .COUNT  (count),
        .DONE   (done)
    );

    for (genvar i = 0; i < 10; i++) begin : g_count
        assign dout[i] = (count[i] === 1'b1);
    end
    assign dout[10] = (done === 1'b1);
    assign dout[11] = (u_dut.win_ref === 1'b1);
endmodule
