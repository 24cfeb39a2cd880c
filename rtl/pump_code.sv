// Pump code by band

`timescale 1ns/1ps

module pump_code (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] base,
    input  logic [1:0] quarter,          // band[4:3]
    output logic [4:0] cp_code
);

    logic signed [6:0] offset;
    logic signed [6:0] sum;

    // Offset by band quarter
    always_comb begin
        case (quarter)
            2'd0:    offset = -7'sd1;
            2'd1:    offset = -7'sd1;
            2'd2:    offset = 7'sd0;
            default: offset = -7'sd1;
        endcase
    end

    assign sum = $signed({2'b00, base}) + offset;

    // Clamp to the pump's range and register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cp_code <= 5'd16;
        else if (sum < 0)
            cp_code <= 5'd0;
        else if (sum > 31)
            cp_code <= 5'd31;
        else
            cp_code <= sum[4:0];
    end

endmodule
