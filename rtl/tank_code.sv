// Tank current code by band

`timescale 1ns/1ps

module tank_code (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] band,
    output logic [4:0] vco_code
);

    // Look up the band's step and register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            vco_code <= 5'd26;
        else if (band < 5'd8)
            vco_code <= 5'd26;
        else if (band < 5'd12)
            vco_code <= 5'd24;
        else if (band < 5'd16)
            vco_code <= 5'd22;
        else
            vco_code <= 5'd20;
    end

endmodule
