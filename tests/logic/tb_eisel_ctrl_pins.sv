// Applies input words read from a file to eisel_ctrl and prints its outputs.
`timescale 1ns / 1ps
module tb_eisel_ctrl_pins;

    logic [2:0] bias_code, rf_code;
    logic       sense_en;
    logic [3:0] sense_sel;
    logic [3:0] leg, rf_short;
    logic [9:0] sel;
    logic       idle, sense_on;

    eisel_ctrl dut (.*);

    string path;
    int    file, fields;

    // Each line holds bias_code, rf_code, sense_en and sense_sel in binary,
    // most significant bit first.
    initial begin
        if (!$value$plusargs("words=%s", path))
            $fatal(1, "no +words=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        while (!$feof(file)) begin
            fields = $fscanf(file, "%b %b %b %b\n", bias_code, rf_code, sense_en, sense_sel);
            if (fields != 4)
                $fatal(1, "unreadable line in %s", path);
            #1;
            $display("outputs %b %b %b %b %b", leg, rf_short, sel, idle, sense_on);
        end
        $finish;
    end

endmodule
