// Exhaustive self-checking bench of eisel_ctrl against an arithmetic reference.
`timescale 1ns / 1ps
module tb_eisel_ctrl;

    logic [2:0] bias_code, rf_code;
    logic       sense_en;
    logic [3:0] sense_sel;
    logic [3:0] leg, rf_short;
    logic [9:0] sel;
    logic       idle, sense_on;

    eisel_ctrl dut (.*);

    localparam int INPUTS = $bits({sense_en, sense_sel, rf_code, bias_code});
    localparam int WORDS = 1 << INPUTS;

    // REFERENCE
    function automatic logic [3:0] ones(input int count);
        return 4'((1 << count) - 1);
    endfunction

    // codes above 4 fall back to nominal
    function automatic int trim(input logic [2:0] code);
        return code > 4 ? 2 : int'(code);
    endfunction

    logic [3:0] leg_ref, rf_short_ref;
    logic [9:0] sel_ref;
    logic       idle_ref;
    int         failures = 0;
    int         vectors = 0;
    bit         applied [WORDS];

    // SWEEP
    // The count is of distinct words read back from the input pins, so a loop
    // that repeats or skips words shows in it.
    initial begin
        for (int word = 0; word < WORDS; word++) begin
            {sense_en, sense_sel, rf_code, bias_code} = INPUTS'(word);
            #1;

            if (!applied[{sense_en, sense_sel, rf_code, bias_code}]) begin
                applied[{sense_en, sense_sel, rf_code, bias_code}] = 1;
                vectors++;
            end

            leg_ref      = ones(trim(bias_code));
            rf_short_ref = ones(4 - trim(rf_code));
            sel_ref      = (sense_en && sense_sel < 10) ? 10'(1 << sense_sel) : 10'd0;
            idle_ref     = sel_ref == 0;

            if (leg !== leg_ref || rf_short !== rf_short_ref || sel !== sel_ref
                    || idle !== idle_ref || sense_on !== sense_en) begin
                failures++;
                if (failures <= 10)
                    $display("# failure: bias %0d rf %0d en %b sel %0d -> leg %b rf_short %b sel %b idle %b sense_on %b",
                             bias_code, rf_code, sense_en, sense_sel, leg, rf_short, sel, idle, sense_on);
            end
        end
        $display("inputs = %0d", INPUTS);
        $display("vectors = %0d", vectors);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
