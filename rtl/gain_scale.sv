// DTC gain carried across a channel change, ref domain

`timescale 1ns/1ps

// g is one oscillator period in DTC codes, so it scales as 1 / N.f. At each
// new channel g is scaled from the channel it was last set up for:
// g N.f(before) / N.f(new) = g - g dN / N.f(new), with 1 / N.f(new) taken as
// 1/32 + 1/1024 + 1/4096 (1 / 30.8). Over 30.0 to 31.5 that constant leaves
// at most 0.12 % of g.
module gain_scale (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [5:0]  channel_integer,
    input  logic [15:0] channel_frac,
    input  logic [14:0] g,
    output logic [14:0] g_scaled,
    output logic        load          // toggles once g_scaled holds the new value
);

    localparam logic [21:0] START_RATIO = {6'd30, 16'h6A09};

    typedef enum logic [2:0] {IDLE, SUBTRACTING, SIZING, MULTIPLYING, DIVIDING, LIMITING, LOADING} phase_t;

    phase_t             phase;
    logic [21:0]        ratio_before;
    logic [21:0]        ratio_target;
    logic [22:0]        change;
    logic               rising;         // the new ratio is higher, so g falls
    logic [14:0]        g_before;
    logic [14:0]        g_shift;
    logic [31:0]        addend;
    logic [31:0]        product;
    logic [3:0]         steps;
    logic [15:0]        correction;
    logic [31:0]        scaled;

    assign scaled     = (product >> 5) + (product >> 10) + (product >> 12);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= IDLE;
            ratio_before <= START_RATIO;
            ratio_target <= START_RATIO;
            change       <= '0;
            rising       <= 1'b0;
            g_before     <= '0;
            g_shift      <= '0;
            addend       <= '0;
            product      <= '0;
            steps        <= '0;
            correction   <= '0;
            g_scaled     <= 15'h4000;
            load         <= 1'b0;
        end else begin
            // A new start restarts the sum from the channel last loaded
            if (start) begin
                ratio_target <= {channel_integer, channel_frac};
                g_before     <= g;
                g_shift      <= g;
                product      <= '0;
                steps        <= 4'd14;
                phase        <= SUBTRACTING;
            end else case (phase)
                IDLE: ;

                SUBTRACTING: begin
                    change <= {1'b0, ratio_target} - {1'b0, ratio_before};
                    phase  <= SIZING;
                end

                SIZING: begin
                    rising <= !change[22] && change != '0;
                    addend <= change[22] ? {9'd0, -change} : {9'd0, change};
                    phase  <= MULTIPLYING;
                end

                // Shift and add, one bit of g a cycle
                MULTIPLYING: begin
                    if (g_shift[0])
                        product <= product + addend;
                    addend  <= addend << 1;
                    g_shift <= g_shift >> 1;
                    if (steps == 0)
                        phase <= DIVIDING;
                    else
                        steps <= steps - 1'b1;
                end

                DIVIDING: begin
                    correction <= scaled[31:16];
                    phase      <= LIMITING;
                end

                LIMITING: begin
                    if (rising)
                        g_scaled <= ({1'b0, correction} > {2'b0, g_before}) ? 15'd0 : g_before - correction[14:0];
                    else if ({1'b0, g_before} + {1'b0, correction} > 17'd32767)
                        g_scaled <= 15'd32767;
                    else
                        g_scaled <= g_before + correction[14:0];
                    phase <= LOADING;
                end

                LOADING: begin
                    ratio_before <= ratio_target;
                    load         <= ~load;
                    phase        <= IDLE;
                end

                default: phase <= IDLE;
            endcase
        end
    end

endmodule
