// =========================================================================================
// model_tb.sv    Replays EN and CODE on the model, records CLK_OUT
// =========================================================================================
// Run by benches/model.py. +STIM names a file of lines "t_ns en code", in time order; +OUT
// receives one line "t_ns level" for each edge of CLK_OUT. The run ends at the last line's time.

`timescale 1ns/1fs

// The table's path comes as a literal, `TABLE_PATH (iverilog -D): Icarus does not pass a module's own
// parameter on to a string parameter of an instance.
`ifndef TABLE_PATH
`define TABLE_PATH "model/tables/tt.tbl"
`endif

module model_tb;
    logic       EN   = 1'b0;
    logic [5:0] CODE = 6'd0;
    wire        CLK_OUT, CKDIV;

    silringclockgen_model #(.TABLE(`TABLE_PATH)) dut (.EN(EN), .CODE(CODE), .CLK_OUT(CLK_OUT), .CKDIV(CKDIV));

    int out_fd;

    initial begin : replay
        string stim_path, out_path, line;
        int    stim_fd, en_value, code_value, n;
        real   t_ns;
        if (!$value$plusargs("STIM=%s", stim_path)) $fatal(1, "model_tb: give +STIM=file");
        if (!$value$plusargs("OUT=%s", out_path)) $fatal(1, "model_tb: give +OUT=file");
        stim_fd = $fopen(stim_path, "r");
        if (stim_fd == 0) $fatal(1, "model_tb: cannot open %s", stim_path);
        out_fd = $fopen(out_path, "w");
        if (out_fd == 0) $fatal(1, "model_tb: cannot write %s", out_path);
        while ($fgets(line, stim_fd)) begin
            n = $sscanf(line, "%f %d %d", t_ns, en_value, code_value);
            if (n != 3) $fatal(1, "model_tb: bad stimulus line: %s", line);
            if (t_ns < $realtime) $fatal(1, "model_tb: stimulus times out of order at %f ns", t_ns);
            #(t_ns - $realtime);
            EN   = en_value[0];
            CODE = code_value[5:0];
        end
        $fclose(stim_fd);
        $fclose(out_fd);
        $finish;
    end

    always @(CLK_OUT) if (out_fd != 0) $fdisplay(out_fd, "%.6f %0d", $realtime, CLK_OUT);
endmodule
