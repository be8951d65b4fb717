// Power-up test of eisel_ctrl: outputs must resolve once unknown inputs are driven.
`timescale 1ns / 1ps
module tb_eisel_ctrl_reset;

    logic [2:0] bias_code, rf_code;
    logic       sense_en;
    logic [3:0] sense_sel;
    logic [3:0] leg, rf_short;
    logic [9:0] sel;
    logic       idle, sense_on;

    eisel_ctrl dut (.*);

    wire [21:0] outputs = {leg, rf_short, sel, idle, sense_on};

    int unknown_outputs = 0;
    int vectors = 0;

    // Each vector is driven from all-unknown inputs, so that an output that
    // resolves only from some earlier known state is still counted.
    initial begin
        for (int word = 0; word < 4096; word++) begin
            {sense_en, sense_sel, rf_code, bias_code} = 'x;
            #5;
            {sense_en, sense_sel, rf_code, bias_code} = 12'(word);
            #5;

            vectors++;
            for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
                if ($isunknown(outputs[bit_index])) begin
                    unknown_outputs++;
                    if (unknown_outputs <= 10)
                        $display("# unknown: bit %0d of {leg, rf_short, sel, idle, sense_on} after word %0d",
                                 bit_index, word);
                end
        end
        $display("vectors = %0d", vectors);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
