// Trim of the bang-bang detector, ref domain

`timescale 1ns/1ps

module trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       search,     // pulse: start the binary search
    input  logic       track,      // level: one step a window while high
    input  logic       sign,       // bbpd_q, synchronised: fb late
    output logic [4:0] trim,
    output logic       done,
    output logic       at_rail
);

    // Each window skips the samples still in flight from the previous trim
    // (the detector, then two synchroniser flops) and counts the rest.
    localparam int WINDOW = 64;
    localparam int SKIP   = 4;
    localparam int HALF   = (WINDOW - SKIP) / 2;

    logic       searching;
    logic [2:0] bit_index;
    logic [5:0] timer;
    logic [5:0] late;
    logic       counted;
    logic [4:0] kept;

    assign at_rail = (trim == 5'd0) || (trim == 5'd31);
    assign counted = (timer < 6'(WINDOW - SKIP));

    // Keep the bit on trial while fb is still late more often than not
    assign kept = (late > 6'(HALF)) ? trim : (trim & ~(5'd1 << bit_index));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim      <= 5'd16;
            searching <= 1'b0;
            bit_index <= '0;
            timer     <= '0;
            late      <= '0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (search) begin
                trim      <= 5'b10000;
                searching <= 1'b1;
                bit_index <= 3'd4;
                timer     <= 6'(WINDOW - 1);
                late      <= '0;
            end else if (searching || track) begin
                if (counted && sign)
                    late <= late + 1'b1;
                if (timer != 0) begin
                    timer <= timer - 1'b1;
                end else begin
                    timer <= 6'(WINDOW - 1);
                    late  <= '0;
                    if (searching) begin
                        if (bit_index == 3'd0) begin
                            trim      <= kept;
                            searching <= 1'b0;
                            done      <= 1'b1;
                        end else begin
                            trim      <= kept | (5'd1 << (bit_index - 1'b1));
                            bit_index <= bit_index - 1'b1;
                        end
                    end else if (late > 6'(HALF) && trim != 5'd31) begin
                        trim <= trim + 1'b1;
                    end else if (late < 6'(HALF) && trim != 5'd0) begin
                        trim <= trim - 1'b1;
                    end
                end
            end else begin
                timer <= 6'(WINDOW - 1);
                late  <= '0;
            end
        end
    end

endmodule
