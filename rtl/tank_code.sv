// Tank current code by band

`timescale 1ns/1ps

module tank_code (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] band,
    output logic [4:0] vco_code
);

    // Look up the band's step and register
    // The reset code is that of band 16, the band register's reset value.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            vco_code <= 5'd21;
        else if (band < 5'd13)
            vco_code <= 5'd15;
        else if (band == 5'd13)
            vco_code <= 5'd17;
        else if (band < 5'd17)
            vco_code <= band + 5'd5;
        else if (band < 5'd25)
            vco_code <= 5'd22;
        else
            vco_code <= 5'd21;
    end

endmodule
