// =========================================================================================
// model_tb.sv    Edges of the real-number model for tests/test_model.py
// =========================================================================================
// MODEL_TABLE names the table. Plusargs: +code=N, +en_rise=NS, +en_fall=NS (none: EN stays
// high), +en_again=NS (EN rises again), +code2=N at +t_code2=NS, +stop=NS. Prints every edge of
// EN, CLK_OUT and CKDIV as 'NAME rise|fall TIME' in ns.

`timescale 1ns/1fs

module model_tb;
    logic       en = 1'b0;
    logic [5:0] code;
    wire        clk_out, ckdiv;

    silringclockgen_model #(.TABLE(`MODEL_TABLE)) u_model (.EN(en), .CODE(code), .CLK_OUT(clk_out),
                                                           .CKDIV(ckdiv));

    always @(en)      $display("EN %s %0.6f",      en      ? "rise" : "fall", $realtime);
    always @(clk_out) $display("CLK_OUT %s %0.6f", clk_out ? "rise" : "fall", $realtime);
    always @(ckdiv)   $display("CKDIV %s %0.6f",   ckdiv   ? "rise" : "fall", $realtime);

    initial begin
        int  value;
        real en_rise, en_fall, en_again, t_code2, stop;
        if (!$value$plusargs("code=%d", value)) value = 0;
        code = value;
        if (!$value$plusargs("en_rise=%f", en_rise)) en_rise = 10.0;
        if (!$value$plusargs("stop=%f", stop))       stop    = 200.0;
        if (!$value$plusargs("en_fall=%f", en_fall)) en_fall = -1.0;
        if (!$value$plusargs("en_again=%f", en_again)) en_again = -1.0;
        if (!$value$plusargs("t_code2=%f", t_code2)) t_code2 = -1.0;
        fork
            #(en_rise) en = 1'b1;
            if (en_fall >= 0.0)  #(en_fall) en = 1'b0;
            if (en_again >= 0.0) #(en_again) en = 1'b1;
            if (t_code2 >= 0.0) begin
                #(t_code2);
                void'($value$plusargs("code2=%d", value));
                code = value;
            end
        join_none
        #(stop) $finish;
    end
endmodule
