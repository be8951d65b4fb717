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

    localparam int INPUTS = $bits({sense_en, sense_sel, rf_code, bias_code});
    localparam int WORDS = 1 << INPUTS;

    wire [21:0] outputs = {leg, rf_short, sel, idle, sense_on};

    int unknown_outputs = 0;
    int vectors = 0;
    bit applied [WORDS];
    bit driven = 0;
    logic [$bits(outputs)-1:0] seen_unknown;

    // EVERY CHANGE AFTER THE DRIVE
    // The bits are sampled 1 ps after the drive, once the zero-delay cells have
    // settled, and then each bit is watched on its own, so an unknown of any
    // length after that instant, even a zero-width one, is counted.
    for (genvar index = 0; index < $bits(outputs); index++) begin : watch
        always @(outputs[index])
            if (driven && $isunknown(outputs[index]))
                seen_unknown[index] = 1;
    end

    // SWEEP
    // Each vector is driven from all-unknown inputs, so that an output that
    // resolves only from some earlier known state is still counted.
    initial begin
        for (int word = 0; word < WORDS; word++) begin
            {sense_en, sense_sel, rf_code, bias_code} = 'x;
            #20;
            {sense_en, sense_sel, rf_code, bias_code} = INPUTS'(word);
            #1ps;
            for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
                seen_unknown[bit_index] = $isunknown(outputs[bit_index]);
            driven = 1;
            #20;
            driven = 0;

            if (!applied[{sense_en, sense_sel, rf_code, bias_code}]) begin
                applied[{sense_en, sense_sel, rf_code, bias_code}] = 1;
                vectors++;
            end
            for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
                if (seen_unknown[bit_index] || $isunknown(outputs[bit_index])) begin
                    unknown_outputs++;
                    if (unknown_outputs <= 10)
                        $display("# unknown: bit %0d of {leg, rf_short, sel, idle, sense_on} after word %0d",
                                 bit_index, word);
                end
        end
        $display("inputs = %0d", INPUTS);
        $display("vectors = %0d", vectors);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
