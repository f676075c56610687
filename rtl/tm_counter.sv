// =========================================================================================
// tm_counter.sv    Test-mode frequency counter on the divided ring clock
// =========================================================================================
// Synthesisable SystemVerilog: no initial blocks, no delays (iverilog -g2012, Yosys read_slang).

`timescale 1ns/1ps

module tm_counter (
    input  logic       CKDIV,
    input  logic       REF_CLK,
    input  logic       RST_N,
    input  logic       TM,
    output logic [9:0] COUNT,
    output logic       DONE
);
    // RDY and ACK each need 3 CKDIV cycles plus 2-3 REF cycles: 16 REF cycles (320 ns) accept any
    // CKDIV above about 20 MHz, far below the slowest code (about 100 MHz on CKDIV).
    localparam int TIMEOUT    = 16;
    localparam int WIN_CYCLES = 8;          // 8 x 20 ns window at 50 MHz
    localparam logic [9:0] SAT = 10'h3ff;   // 10-bit result saturates

    // ---- resets -------------------------------------------------------------------------
    // RST_N clears everything; TM = 0 everything but COUNT. Both assert asynchronously, and each
    // clock domain releases its reset through its own two-flop synchroniser.
    // The reset terms are always_comb, not continuous assignments: always_comb runs once at time
    // zero after every flop's process has started, so a reset held from power-up (TM tied low,
    // RST_N low from the start) reaches the flops in simulation as an edge. With assign it did
    // not, and DONE, or COUNT too, stayed unknown after RST_N until the first clock edge.
    logic run_n, rst_in_n;
    always_comb run_n    = TM & RST_N;
    always_comb rst_in_n = RST_N;

    // ---- CKDIV domain, ungated ----------------------------------------------------------
    // The synchroniser's output is both the clock gate's enable and the gated domain's reset, so
    // the gated flops leave reset one CKDIV cycle before their first gated edge, and the gate's
    // latch never sees an edge of TM or RST_N near a CKDIV edge.
    logic [1:0] ck_sync;
    always_ff @(posedge CKDIV or negedge run_n)
        if (!run_n) ck_sync <= 2'b00;
        else        ck_sync <= {ck_sync[0], 1'b1};
    logic ck_run_n;
    assign ck_run_n = ck_sync[1];

    // glitch-free gate: the kit's latch-based cell, mapped as it is by the flow
    logic gclk;
    sg13g2_lgcp_1 u_cg (.GCLK(gclk), .CLK(CKDIV), .GATE(ck_run_n));

    // ---- CKDIV domain, gated ------------------------------------------------------------
    logic       win_ref;                    // window, REF domain
    logic [1:0] ck_win_sync;                // equal latency on both edges of the window
    logic       ck_rdy;                     // high from the first gated edge
    logic       ck_seen;                    // synchronised window has been high
    logic       ck_ack;                     // window closed, count frozen
    // The count is split so that no carry crosses more than six bits in one CKDIV cycle: the low
    // nibble counts every edge of the window, its wrap is registered, and the high six bits count
    // it one edge later. A full 10-bit increment with its saturation compare missed 700 MHz at the
    // slow corner by 0.2 ns. The last carry lands on the edge that raises ACK.
    logic [3:0] ck_count_lo;
    logic       ck_carry;                   // the low nibble wrapped on the last edge
    logic [5:0] ck_count_hi;
    logic       ck_over;                    // more than 1023 edges: COUNT saturates
    always_ff @(posedge gclk or negedge ck_run_n)
        if (!ck_run_n) begin
            ck_win_sync <= 2'b00;
            ck_rdy      <= 1'b0;
            ck_seen     <= 1'b0;
            ck_ack      <= 1'b0;
            ck_count_lo <= '0;
            ck_carry    <= 1'b0;
            ck_count_hi <= '0;
            ck_over     <= 1'b0;
        end else begin
            ck_win_sync <= {ck_win_sync[0], win_ref};
            ck_rdy      <= 1'b1;
            if (ck_win_sync[1])              ck_seen <= 1'b1;
            if (ck_seen && !ck_win_sync[1])  ck_ack  <= 1'b1;
            if (ck_win_sync[1])              ck_count_lo <= ck_count_lo + 4'd1;
            ck_carry <= ck_win_sync[1] && (ck_count_lo == 4'hf);
            if (ck_carry)                    ck_count_hi <= ck_count_hi + 6'd1;
            if (ck_carry && ck_count_hi == 6'h3f) ck_over <= 1'b1;
        end

    // ---- REF domain resets --------------------------------------------------------------
    logic [1:0] ref_sync;                   // control: TM and RST_N
    always_ff @(posedge REF_CLK or negedge run_n)
        if (!run_n) ref_sync <= 2'b00;
        else        ref_sync <= {ref_sync[0], 1'b1};
    logic ref_run_n;
    assign ref_run_n = ref_sync[1];

    logic [1:0] por_sync;                   // result register: RST_N alone
    always_ff @(posedge REF_CLK or negedge rst_in_n)
        if (!rst_in_n) por_sync <= 2'b00;
        else           por_sync <= {por_sync[0], 1'b1};
    logic por_n;
    assign por_n = por_sync[1];

    // ---- REF domain control -------------------------------------------------------------
    logic [1:0] ref_rdy_sync, ref_ack_sync; // CKDIV to REF
    typedef enum logic [1:0] {S_WAIT_RDY, S_WINDOW, S_WAIT_ACK, S_DONE} state_t;
    state_t     state;
    logic [4:0] timer;
    logic       load_count, load_zero;

    // The window opens only once RDY shows that the CKDIV side has left reset. COUNT loads the
    // frozen count on ACK, or zero when RDY or ACK times out on a dead CKDIV.
    assign load_count = (state == S_WAIT_ACK) && ref_ack_sync[1];
    assign load_zero  = ((state == S_WAIT_RDY) && !ref_rdy_sync[1] && timer == 5'(TIMEOUT - 1))
                     || ((state == S_WAIT_ACK) && !ref_ack_sync[1] && timer == 5'(TIMEOUT - 1));

    always_ff @(posedge REF_CLK or negedge ref_run_n)
        if (!ref_run_n) begin
            ref_rdy_sync <= 2'b00;
            ref_ack_sync <= 2'b00;
            state        <= S_WAIT_RDY;
            timer        <= '0;
            win_ref      <= 1'b0;
            DONE         <= 1'b0;
        end else begin
            ref_rdy_sync <= {ref_rdy_sync[0], ck_rdy};
            ref_ack_sync <= {ref_ack_sync[0], ck_ack};
            case (state)
                S_WAIT_RDY:
                    if (ref_rdy_sync[1]) begin
                        state   <= S_WINDOW;
                        win_ref <= 1'b1;
                        timer   <= '0;
                    end else if (load_zero) begin
                        state <= S_DONE;
                        DONE  <= 1'b1;
                    end else timer <= timer + 5'd1;
                S_WINDOW:
                    if (timer == 5'(WIN_CYCLES - 1)) begin
                        state   <= S_WAIT_ACK;
                        win_ref <= 1'b0;
                        timer   <= '0;
                    end else timer <= timer + 5'd1;
                S_WAIT_ACK:
                    if (load_count || load_zero) begin
                        state <= S_DONE;
                        DONE  <= 1'b1;
                    end else timer <= timer + 5'd1;
                default: ;                  // S_DONE holds until TM falls
            endcase
        end

    // ---- result register ----------------------------------------------------------------
    // Kept through TM = 0, so that the tester can drop TM and then read it. The multi-bit path
    // from the count is quasi-static: stable for two REF cycles before it is loaded.
    always_ff @(posedge REF_CLK or negedge por_n)
        if (!por_n)          COUNT <= '0;
        else if (load_count) COUNT <= ck_over ? SAT : {ck_count_hi, ck_count_lo};
        else if (load_zero)  COUNT <= '0;
endmodule

`ifndef SYNTHESIS
// ---- simulation model of the kit's clock gate sg13g2_lgcp_1 -----------------------------
// Yosys (read_slang) defines SYNTHESIS and takes the cell from the kit's Liberty instead.
module sg13g2_lgcp_1 (
    output logic GCLK,
    input  logic CLK,
    input  logic GATE
);
    // enable latch transparent while CLK is low
    logic en_q;
    always_latch
        if (!CLK) en_q = GATE;
    assign GCLK = CLK & en_q;
endmodule
`endif
