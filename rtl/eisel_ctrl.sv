// Trim decoders and sensor mux select for the Eisel LNA.
module eisel_ctrl (
    input  logic [2:0] bias_code,
    input  logic [2:0] rf_code,
    input  logic       sense_en,
    input  logic [3:0] sense_sel,
    output logic [3:0] leg,       // bias-mirror legs on, thermometer
    output logic [3:0] rf_short,  // RF segment shorts on
    output logic [9:0] sel,       // one-hot mux select
    output logic       idle,      // grounds the mux output
    output logic       sense_on
);

    // BIAS LEGS
    always_comb begin
        case (bias_code)
            3'd0:    leg = 4'b0000;  // -30 %
            3'd1:    leg = 4'b0001;  // -15 %
            3'd2:    leg = 4'b0011;  // nominal
            3'd3:    leg = 4'b0111;  // +15 %
            3'd4:    leg = 4'b1111;  // +30 %
            default: leg = 4'b0011;
        endcase
    end

    // FEEDBACK SHORTS
    // A closed switch shorts a 0.15 RF segment, so more shorts mean less RF.
    always_comb begin
        case (rf_code)
            3'd0:    rf_short = 4'b1111;  // 0.70 RF
            3'd1:    rf_short = 4'b0111;  // 0.85 RF
            3'd2:    rf_short = 4'b0011;  // nominal
            3'd3:    rf_short = 4'b0001;  // 1.15 RF
            3'd4:    rf_short = 4'b0000;  // 1.30 RF
            default: rf_short = 4'b0011;
        endcase
    end

    // SENSOR MUX
    always_comb begin
        sel = '0;
        if (sense_en && sense_sel < 4'd10)
            sel[sense_sel] = 1'b1;
    end

    assign idle     = ~|sel;
    assign sense_on = sense_en;

endmodule
