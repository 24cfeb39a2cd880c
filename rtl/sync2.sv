// Two-flop synchroniser

`timescale 1ns/1ps

module sync2 #(
    parameter int               WIDTH = 1,
    parameter logic [WIDTH-1:0] START = '0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    logic [WIDTH-1:0] meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= START;
            q    <= START;
        end else begin
            meta <= d;
            q    <= meta;
        end
    end

endmodule

// Reset release synchroniser: asserts at once, releases two clocks later

module reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_sync_n
);

    logic meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta       <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            meta       <= 1'b1;
            rst_sync_n <= meta;
        end
    end

endmodule
