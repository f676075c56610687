// tm_counter: test-mode frequency counter of silringclockgen.
//
// Counts rising edges of CKDIV (the ring divided by two, up to 700 MHz) over a window of exactly
// eight REF_CLK cycles (50 MHz tester reference: 160 ns) and holds the 10-bit result for the
// production tester. Architecture "Blocks" (tm_counter), review R2 and R3, issue 4 case 2.
//
// Ports
//   CKDIV        in   divided ring clock, ungated; only the TM synchroniser and the clock gate see it
//   REF_CLK      in   tester reference; the window, the hand-shake and COUNT/DONE live in its domain
//   TM           in   asynchronous test-mode enable; 0 = both domains in reset, CKDIV gated off
//   COUNT[9:0]   out  last completed measurement (REF domain); NOT reset by TM = 0 (issue 4 case 2)
//   DONE         out  1 once the measurement of this TM pulse is in COUNT; falls with TM (async)
//
// Clock gate (R2): the kit's latch-based integrated clock gate sg13g2_lgcp_1 is instantiated, so
// the flow maps it to that cell. A behavioural model of the cell (latch transparent while CLK is
// low, GCLK = CLK & latched enable) follows this module under `ifndef SYNTHESIS; Yosys
// (read_slang) defines SYNTHESIS and takes the cell from the kit's Liberty instead.
// The gate's enable is TM through a two-flop synchroniser on the ungated CKDIV (ck_sync), so the
// latch never sees an edge of TM near a CKDIV edge: no runt pulse, no metastable latch.
//
// Resets (R3): TM = 0 clears both domains asynchronously; each domain releases its reset through
// its own two-flop synchroniser (ref_sync on REF_CLK, ck_sync on CKDIV). The CKDIV side's reset
// is the gate enable itself: its flops leave reset one CKDIV cycle before their first gated edge.
//
// Measurement, one per rising edge of TM (back-to-back: drop TM and raise it again; while TM stays
// high after DONE, nothing changes):
//   1. REF side leaves reset and waits for RDY, a level that the CKDIV side raises on its first
//      gated edge (two-flop synchroniser into REF). So the window opens only once the CKDIV side
//      has left reset. No RDY within TIMEOUT REF cycles (CKDIV dead): COUNT = 0, DONE = 1.
//   2. WIN_REF is high for exactly 8 REF cycles. It crosses into the gated CKDIV domain through a
//      two-flop synchroniser; both of its edges see the same latency, so the count is exact but
//      for +-1 of sampling. The CKDIV counter counts each gated edge at which the synchronised
//      window is high, saturating at 1023.
//   3. One CKDIV edge after the synchronised window falls, the counter is frozen and the CKDIV side
//      raises ACK (two-flop synchroniser into REF). The REF side then loads the stable count into
//      COUNT and raises DONE. No ACK within TIMEOUT REF cycles (CKDIV died): COUNT = 0, DONE = 1.
// CKDIV-domain logic is one 10-bit incrementer with a saturation compare and four single-bit flops:
// shallow enough for 700 MHz. The multi-bit path ck_count -> COUNT is quasi-static (stable for at
// least two REF cycles before it is loaded) and is constrained as such in the flow.
//
// Synthesisable SystemVerilog: no initial blocks, no delays (iverilog -g2012, Yosys read_slang).

`timescale 1ns/1ps

module tm_counter (
    input  logic       CKDIV,
    input  logic       REF_CLK,
    input  logic       TM,
    output logic [9:0] COUNT,
    output logic       DONE
);
    // REF cycles to wait for RDY or ACK before calling CKDIV dead. RDY needs 3 CKDIV cycles plus
    // 2-3 REF cycles, ACK 3 CKDIV cycles plus 2-3 REF cycles: 16 REF cycles (320 ns) accept any
    // CKDIV above about 20 MHz, far below the ring's slowest code (about 150 MHz on CKDIV).
    localparam int TIMEOUT    = 16;
    localparam int WIN_CYCLES = 8;          // 8 x 20 ns = 160 ns window (specification, S6)
    localparam logic [9:0] SAT = 10'h3ff;   // 10-bit result saturates at 1023

    // ---------------------------------------------------------------- CKDIV domain (ungated)
    // TM synchroniser: async clear by TM = 0, release after two CKDIV edges. Output is both the
    // clock gate's enable and the gated domain's reset.
    logic [1:0] ck_sync;
    always_ff @(posedge CKDIV or negedge TM)
        if (!TM) ck_sync <= 2'b00;
        else     ck_sync <= {ck_sync[0], 1'b1};
    logic ck_run_n;                         // active-low reset of the gated domain
    assign ck_run_n = ck_sync[1];

    logic gclk;
    sg13g2_lgcp_1 u_cg (.GCLK(gclk), .CLK(CKDIV), .GATE(ck_run_n));

    // ---------------------------------------------------------------- CKDIV domain (gated)
    logic       win_ref;                    // REF-domain window, driven below
    logic [1:0] ck_win_sync;                // window synchroniser: equal latency on both edges
    logic       ck_rdy;                     // 1 from the first gated edge after reset
    logic       ck_seen;                    // the synchronised window has been high
    logic       ck_ack;                     // window closed, counter frozen
    logic [9:0] ck_count;
    always_ff @(posedge gclk or negedge ck_run_n)
        if (!ck_run_n) begin
            ck_win_sync <= 2'b00;
            ck_rdy      <= 1'b0;
            ck_seen     <= 1'b0;
            ck_ack      <= 1'b0;
            ck_count    <= '0;
        end else begin
            ck_win_sync <= {ck_win_sync[0], win_ref};
            ck_rdy      <= 1'b1;
            if (ck_win_sync[1])              ck_seen <= 1'b1;
            if (ck_seen && !ck_win_sync[1])  ck_ack  <= 1'b1;
            if (ck_win_sync[1] && ck_count != SAT) ck_count <= ck_count + 10'd1;
        end

    // ---------------------------------------------------------------- REF domain
    logic [1:0] ref_sync;                   // reset release synchroniser
    always_ff @(posedge REF_CLK or negedge TM)
        if (!TM) ref_sync <= 2'b00;
        else     ref_sync <= {ref_sync[0], 1'b1};
    logic ref_run_n;
    assign ref_run_n = ref_sync[1];

    logic [1:0] ref_rdy_sync, ref_ack_sync; // CKDIV -> REF synchronisers
    typedef enum logic [1:0] {S_WAIT_RDY, S_WINDOW, S_WAIT_ACK, S_DONE} state_t;
    state_t     state;
    logic [4:0] timer;
    logic       load_count, load_zero;

    // COUNT is loaded only here: the frozen count on ACK, zero on a time-out.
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
                default: ;                  // S_DONE: hold until TM falls
            endcase
        end

    // Result register: no reset (issue 4 case 2), so the tester can drop TM and then read it.
    always_ff @(posedge REF_CLK)
        if (load_count)     COUNT <= ck_count;
        else if (load_zero) COUNT <= '0;
endmodule

`ifndef SYNTHESIS
// Behavioural model of the kit cell sg13g2_lgcp_1 for simulation only (the kit's own Verilog
// model has the same function): enable latch transparent while CLK is low, GCLK = CLK & latch.
module sg13g2_lgcp_1 (
    output logic GCLK,
    input  logic CLK,
    input  logic GATE
);
    logic en_q;
    always_latch
        if (!CLK) en_q = GATE;
    assign GCLK = CLK & en_q;
endmodule
`endif
