// fb-domain counts and snapshots for lock detection

`timescale 1ns/1ps

module fb_counts #(
    parameter int ALIGN = 3          // fb edges between a window's gate and its snapshot
) (
    input  logic        clk,         // fb
    input  logic        rst_n,
    input  logic [4:0]  p,
    input  logic [14:0] g,
    input  logic        fail,
    input  logic        request,
    input  logic        ref_beat,
    output logic        acknowledge,
    output logic [7:0]  held_edges,
    output logic [11:0] held_p_total,
    output logic [14:0] held_g,
    output logic        held_fail,
    output logic        ref_alive
);

    logic [7:0]  edges;
    logic [11:0] p_total;
    logic [4:0]  p_delay [0:ALIGN-1];
    logic        request_sync;
    logic        request_seen;
    logic        beat_sync;
    logic        beat_seen;
    logic [2:0]  quiet;

    sync2 request_synchroniser (.clk(clk), .rst_n(rst_n), .d(request), .q(request_sync));
    sync2 beat_synchroniser (.clk(clk), .rst_n(rst_n), .d(ref_beat), .q(beat_sync));

    assign ref_alive = (quiet < 3'd4);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edges        <= '0;
            p_total      <= '0;
            for (int i = 0; i < ALIGN; i++)
                p_delay[i] <= 5'd15;
            request_seen <= 1'b0;
            acknowledge  <= 1'b0;
            held_edges   <= '0;
            held_p_total <= '0;
            held_g       <= '0;
            held_fail    <= 1'b0;
            beat_seen    <= 1'b0;
            quiet        <= 3'd7;
        end else begin
            // Sum P as the counter used it, delayed to match the snapshot's lag
            edges      <= edges + 1'b1;
            p_delay[0] <= p;
            for (int i = 1; i < ALIGN; i++)
                p_delay[i] <= p_delay[i-1];
            p_total <= p_total + {7'd0, p_delay[ALIGN-1]};

            // Answer each request with the totals of this edge
            request_seen <= request_sync;
            if (request_sync != request_seen) begin
                held_edges   <= edges;
                held_p_total <= p_total;
                held_g       <= g;
                held_fail    <= fail;
                acknowledge  <= ~acknowledge;
            end

            // Watch for the reference stopping
            beat_seen <= beat_sync;
            if (beat_sync != beat_seen)
                quiet <= '0;
            else if (quiet != 3'd7)
                quiet <= quiet + 1'b1;
        end
    end

endmodule
