// =========================================================================================
// silringclockgen_model.sv    Real-number model of the ring oscillator macro
// =========================================================================================
// Simulation only (iverilog -g2012). Every node of the macro's clock path is a process that
// takes its new level after the delay of its own arc, read from TABLE at the present code.

`timescale 1ns/1fs

module silringclockgen_model #(parameter string TABLE = "model/tables/tt.tbl") (
    input  wire       EN,
    input  wire [5:0] CODE,
    output reg        CLK_OUT,
    output reg        CKDIV
);
    localparam int CODES     = 64;
    localparam int POSITIONS = 5;           // n (the NAND), 1, 2, 3, 4 (the tap)

    // ---- table ----------------------------------------------------------------------------
    // Per code: each position's rise and fall delay, the NAND's release by ENL, the clock buffer's
    // rise and fall (the tap's edge is slower at the low codes), and the start excess of the ring's
    // first cycle. Fixed: the enable latch, the divider and the two output drivers. All in ns.
    real rise_ns [CODES * POSITIONS];       // index code * POSITIONS + position
    real fall_ns [CODES * POSITIONS];
    real enl_nand_fall [CODES];
    real start_excess [CODES];
    real first_cycle [CODES];              // the nine settled arcs from R0's fall to the tap's rise
    real en_enl_rise, q_enl_fall;
    real tap_ck_rise [CODES], tap_ck_fall [CODES];
    real ck_q_rise, ck_q_fall;
    real q_out_rise, q_out_fall;
    real q_div_rise, q_div_fall;
    bit  loaded = 1'b0;

    task automatic bad_table(input int line_number, input string why);
        $fatal(1, "silringclockgen_model: %s:%0d: %s", TABLE, line_number, why);
    endtask

    function automatic bit positive(input real value);
        return value > 0.0;
    endfunction

    initial begin : read_table
        int    fd, line_number, n, code;
        bit    fixed_seen;
        bit    code_seen [CODES];
        string line, word, extra;
        real   v [14];

        fd = $fopen(TABLE, "r");
        if (fd == 0) $fatal(1, "silringclockgen_model: cannot open the table %s", TABLE);
        line_number = 0;
        fixed_seen  = 1'b0;
        foreach (code_seen[c]) code_seen[c] = 1'b0;
        while ($fgets(line, fd)) begin
            line_number++;
            word = "";
            n = $sscanf(line, "%s", word);
            if (n < 1 || word.len() == 0 || word[0] == "#") continue;

            // fixed: en_enl_rise q_enl_fall ck_q_rise ck_q_fall q_out_rise q_out_fall q_div_rise q_div_fall
            if (word == "fixed") begin
                n = $sscanf(line, "fixed %f %f %f %f %f %f %f %f %s",
                            v[0], v[1], v[2], v[3], v[4], v[5], v[6], v[7], extra);
                if (n != 8) bad_table(line_number, "the fixed line needs 8 delays");
                if (fixed_seen) bad_table(line_number, "a second fixed line");
                for (int i = 0; i < 8; i++)
                    if (!positive(v[i])) bad_table(line_number, "a fixed delay is not positive");
                en_enl_rise = v[0];  q_enl_fall = v[1];
                ck_q_rise   = v[2];  ck_q_fall   = v[3];
                q_out_rise  = v[4];  q_out_fall  = v[5];
                q_div_rise  = v[6];  q_div_fall  = v[7];
                fixed_seen  = 1'b1;
                continue;
            end

            // code n_rise n_fall 1_rise 1_fall 2_rise 2_fall 3_rise 3_fall 4_rise 4_fall enl_nand_fall
            //      tap_ck_rise tap_ck_fall start_excess
            n = $sscanf(line, "%d %f %f %f %f %f %f %f %f %f %f %f %f %f %f %s", code, v[0], v[1], v[2], v[3],
                        v[4], v[5], v[6], v[7], v[8], v[9], v[10], v[11], v[12], v[13], extra);
            if (n != 15) bad_table(line_number, "a code line needs the code, 13 delays and the start excess");
            if (code < 0 || code >= CODES) bad_table(line_number, "code out of range");
            if (code_seen[code]) bad_table(line_number, "a code given twice");
            for (int i = 0; i < 13; i++)
                if (!positive(v[i])) bad_table(line_number, "a delay is not positive");
            // R1 rises, R2 falls, R3 rises, the tap falls, R0 rises, R1 falls, R2 rises, R3 falls, the tap rises
            first_cycle[code] = v[2] + v[5] + v[6] + v[9] + v[0] + v[3] + v[4] + v[7] + v[8];
            if (!positive(first_cycle[code] + v[13]))
                bad_table(line_number, "the start excess leaves the first cycle no time");
            for (int p = 0; p < POSITIONS; p++) begin
                rise_ns[code * POSITIONS + p] = v[2 * p];
                fall_ns[code * POSITIONS + p] = v[2 * p + 1];
            end
            enl_nand_fall[code] = v[10];
            tap_ck_rise[code]   = v[11];
            tap_ck_fall[code]   = v[12];
            start_excess[code]  = v[13];
            code_seen[code]     = 1'b1;
        end
        $fclose(fd);
        if (!fixed_seen) bad_table(line_number, "no fixed line");
        foreach (code_seen[c])
            if (!code_seen[c]) bad_table(line_number, $sformatf("no line for code %0d", c));
        loaded = 1'b1;
    end

    // ---- code -----------------------------------------------------------------------------
    // Each arc takes the code present as its input edge arrives.
    function automatic int code_now();
        if ($isunknown(CODE)) $fatal(1, "silringclockgen_model: CODE is unknown while the ring runs");
        return CODE;
    endfunction

    // ---- nodes ----------------------------------------------------------------------------
    // Stopped: NAND output R0 high, so R1 low, R2 high, R3 low and the tap high; CK high, the
    // divider in reset with Q low, the latch open.
    logic       ENL      = 1'b0;            // EN through the latch
    logic [4:0] ring     = 5'b10101;        // ring[0] = R0, ring[4] = TAP
    logic       CK       = 1'b1;
    logic       Q        = 1'b0;
    logic       flop     = 1'b0;            // the divider's state, Q before its output delay
    logic       div_reset = 1'b1;
    real        t_enl_rise = -1.0, t_tap_rise = -1.0;
    // The first cycle after ENL rises from rest: the code lines D and DB come up with ENL, so each
    // network opens some time after it, and until then the ring runs slower than its settled delays.
    // Each arc of that cycle, up to the tap's first rise, is stretched so that the cycle takes the
    // table's start excess more than the settled arcs.
    bit         starting = 1'b0;

    initial begin
        CLK_OUT = 1'b0;
        CKDIV   = 1'b0;
    end

    // Each node settles on its target, the level its inputs call for, after the delay of that
    // arc. A target that moves again before the node has switched cancels the pending edge, as
    // a gate swallows a pulse shorter than its delay.
    //
    // At the CK rise that sets Q, CK is high while Q is still low for the divider's delay. The
    // latch takes CK through an inverter and its stack is slower than that, so it stays closed:
    // the latch is open only while the divider's state is low too.
    wire latch_open   = (Q == 1'b0) && (flop == 1'b0) && (CK == 1'b1);
    wire enl_target   = latch_open ? (EN === 1'b1) : ENL;  // EN unknown counts as low
    wire [4:0] target = {~ring[3], ~ring[2], ~ring[1], ~ring[0], ~(ring[4] & ENL)};
    wire q_target     = flop;
    wire out_target   = Q & ENL;

    // ---- enable latch: ENL = EN while Q is low and CK is high ---------------------------
    // EN falling while the latch is open passes through the same stack and output stage as
    // the stop's Q-to-ENL arc, so that arc's delay is used for it. The latch takes the new
    // level once it is open with EN there, and ENL follows after the arc's delay even if the
    // latch closes meanwhile; only EN returning while the latch is still open cancels it. At
    // code 63 the open window, half a ring period less the divider's delay, is no longer than
    // the stop's arc, and the transistors still stop at the end of the present pulse there.
    // The divider takes a CK edge before the latch looks (#0): at the CK rise that sets Q the
    // latch is not open.
    always begin : enable_latch
        logic level;
        wait (loaded && ENL !== enl_target);
        #0;
        if (ENL !== enl_target) begin
            level = enl_target;
            fork
                #(level ? en_enl_rise : q_enl_fall);
                wait (latch_open && (EN === 1'b1) !== level);
            join_any
            disable fork;
            if (!(latch_open && (EN === 1'b1) !== level)) begin
                ENL = level;
                if (level) t_enl_rise = $realtime;
            end
        end
    end

    // ---- ring: R0 = not (TAP and ENL), R(k) = not R(k-1) ----------------------------------
    // The period is the sum of the ten delays. From rest the tap falls four stages after the
    // NAND's release and rises a half period later, and that CK rise sets Q: the first edge
    // comes about a whole ring period after ENL, not half of one.
    // R0 falls after the NAND's release delay when ENL rose after the tap, else after its own
    // fall delay; ENL falling raises R0 as the tap falling does.
    for (genvar p = 0; p < POSITIONS; p++) begin : g_position
        always begin : stage
            logic level;
            real  delay;
            int   code;
            wait (loaded && ring[p] !== target[p]);
            level = target[p];
            code  = code_now();
            if (level)                                   delay = rise_ns[code * POSITIONS + p];
            else if (p == 0 && t_enl_rise >= t_tap_rise) delay = enl_nand_fall[code];
            else                                         delay = fall_ns[code * POSITIONS + p];
            // R0's release by ENL from rest opens the first cycle; the tap's first rise ends it
            if (p == 0 && !level && t_enl_rise >= t_tap_rise) starting = 1'b1;
            else if (starting)
                delay = delay * (first_cycle[code] + start_excess[code]) / first_cycle[code];
            fork
                #(delay);
                wait (target[p] !== level);
            join_any
            disable fork;
            if (target[p] === level) begin
                ring[p] = level;
                if (p == POSITIONS - 1 && level) begin
                    t_tap_rise = $realtime;
                    starting   = 1'b0;
                end
            end
        end
    end

    // ---- clock buffer: CK follows the tap, at the code's edge rate ---------------------
    always begin : clock_buffer
        logic level;
        int   code;
        wait (loaded && CK !== ring[4]);
        level = ring[4];
        code  = code_now();
        fork
            #(level ? tap_ck_rise[code] : tap_ck_fall[code]);
            wait (ring[4] !== level);
        join_any
        disable fork;
        if (ring[4] === level) CK = level;
    end

    // ---- divider: Q toggles on CK rising ------------------------------------------------
    // ENL low resets it at once; the reset is released only while CK is high, so the CK edge
    // that finds the reset held does not clock it.
    logic ck_before = 1'b1;
    always @(ENL or CK) begin : divider
        if (!ENL) begin
            div_reset = 1'b1;
            flop      = 1'b0;
        end else begin
            if (CK && !ck_before && !div_reset) flop = ~flop;
            if (CK) div_reset = 1'b0;
        end
        ck_before = CK;
    end

    always begin : divider_output
        logic level;
        wait (loaded && Q !== q_target);
        level = q_target;
        fork
            #(level ? ck_q_rise : ck_q_fall);
            wait (q_target !== level);
        join_any
        disable fork;
        if (q_target === level) Q = level;
    end

    // ---- output drivers: CLK_OUT = CKDIV = Q and ENL ------------------------------------
    always begin : pad_driver
        logic level;
        wait (loaded && CLK_OUT !== out_target);
        level = out_target;
        fork
            #(level ? q_out_rise : q_out_fall);
            wait (out_target !== level);
        join_any
        disable fork;
        if (out_target === level) CLK_OUT = level;
    end

    always begin : counter_driver
        logic level;
        wait (loaded && CKDIV !== out_target);
        level = out_target;
        fork
            #(level ? q_div_rise : q_div_fall);
            wait (out_target !== level);
        join_any
        disable fork;
        if (out_target === level) CKDIV = level;
    end
endmodule
