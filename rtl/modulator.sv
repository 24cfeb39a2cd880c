// First-order fractional-N modulator, fb domain

`timescale 1ns/1ps

// Alignment of the residue. Let a(k) be the accumulator after the add made
// at fb edge k-1, as a fraction of 65536, with a = 0 out of reset. The count
// that ends at div edge k+1 is integer_part + carry, the carry of that same
// add, so over the counts
//
//     sum(N) = k (integer_part + f) - a(k)
//
// and div edge k+1 arrives a(k) oscillator periods early against an ideal
// divider by N.f. The DTC must therefore delay that edge by +a(k) periods:
// code = round(g a(k)), taken from the accumulator before the add made at
// fb edge k, in the same clock as the carry of that add loads P and S for
// the following count. The delay grows with code, so the sign is positive.
// What remains at the PFD is a constant offset of one fraction f, which the
// loop absorbs.

module modulator (
    input  logic        clk,           // fb, rising edge
    input  logic        rst_n,
    input  logic [5:0]  integer_part,
    input  logic [15:0] frac,
    input  logic [14:0] g,             // DTC codes per oscillator period, 4 fractional bits
    input  logic        dtc_en,
    output logic [4:0]  p,
    output logic [1:0]  s,
    output logic [10:0] code,
    output logic [15:0] residue        // accumulator before the next add, for the LMS
);

    logic [15:0] accumulator;
    logic [15:0] ahead;
    logic [16:0] sum;
    logic [6:0]  ratio;
    logic [20:0] low_product;
    logic [20:0] middle_product;
    logic [18:0] high_product;
    logic [30:0] product;
    logic [31:0] halfway;
    logic [11:0] rounded;

    assign residue = accumulator;

    // Add the fraction; the carry selects the next count. A zero fraction
    // clears the accumulator, so a fraction set afterwards starts from zero
    // and its residues keep their mean, which the LMS relies on
    assign sum   = {1'b0, accumulator} + {1'b0, frac};
    assign ratio = {1'b0, integer_part} + {6'd0, sum[16]};

    // Scale the residue of the previous add: g has 4 fractional bits and
    // the residue 16, so rounding adds half of 2^20. The multiply does not
    // fit one 6.5 ns fb period, so three parts of it are formed an edge early,
    // with the g of that edge, from a register that runs one add ahead of
    // the accumulator. With g held the codes are those of a one-edge
    // multiply, except the code of the second edge after reset, which is
    // zero because the register starts at zero, not at the fraction.
    assign product = {high_product, 12'd0} + {4'd0, middle_product, 6'd0} + {10'd0, low_product};
    assign halfway = {1'b0, product} + 32'd524288;
    assign rounded = halfway[31:20];

    always_ff @(posedge clk or negedge rst_n) begin
        // Reset to N = 30, the lowest ratio in use, so that the counts made
        // before the first fb edge are sane
        if (!rst_n) begin
            accumulator    <= '0;
            ahead          <= '0;
            low_product    <= '0;
            middle_product <= '0;
            high_product   <= '0;
            p              <= 5'd15;
            s              <= '0;
            code           <= '0;
        end else begin
            accumulator    <= (frac == '0) ? '0 : sum[15:0];
            ahead          <= accumulator + {frac[14:0], 1'b0};
            low_product    <= g * ahead[5:0];
            middle_product <= g * ahead[11:6];
            high_product   <= g * ahead[15:12];
            p              <= ratio[5:1];
            s              <= {1'b0, ratio[0]};
            if (frac == '0 || !dtc_en)
                code <= '0;
            else if (rounded > 12'd2047)
                code <= 11'd2047;
            else
                code <= rounded[10:0];
        end
    end

endmodule
