// DTC gain carried across a channel change, ref domain

`timescale 1ns/1ps

// g is one oscillator period in DTC codes, so it scales as 1 / N.f. At each
// new channel g is scaled from its base channel, exactly as
// g N.f(base) / N.f(new) = g - g dN / N.f(new), by a shift-and-add multiply
// and a restoring division over 33 cycles. The base is the calibration
// channel while the start-up calibration's mean is carried, else the channel
// that g was last set up for.
module gain_scale (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        from_calibration,
    input  logic [5:0]  channel_integer,
    input  logic [15:0] channel_frac,
    input  logic [14:0] g,
    output logic [14:0] g_scaled,
    output logic        load          // toggles once g_scaled holds the new value
);

    localparam logic [21:0] START_RATIO = {6'd30, 16'h6A09};
    localparam int QUOTIENT_BITS = 12;

    typedef enum logic [2:0] {IDLE, SUBTRACTING, SIZING, MULTIPLYING, ROUNDING, DIVIDING, LIMITING, LOADING} phase_t;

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
    logic [11:0]        correction;
    logic [32:0]        rounded;
    logic [21:0]        remainder;
    logic [22:0]        partial;
    logic [23:0]        trial;

    // Round the quotient to nearest by adding half the divisor
    assign rounded = {1'b0, product} + {12'd0, ratio_target[21:1]};

    // Bring down the next dividend bit and try the divisor
    assign partial = {remainder, g_shift[11]};
    assign trial   = {1'b0, partial} - {2'b0, ratio_target};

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
            remainder    <= '0;
            g_scaled     <= 15'h4000;
            load         <= 1'b0;
        end else begin
            // A new start restarts the sum from the base channel
            if (start) begin
                if (from_calibration)
                    ratio_before <= START_RATIO;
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
                        phase <= ROUNDING;
                    else
                        steps <= steps - 1'b1;
                end

                // The quotient stays under 2^11 over 30.0 to 31.5, so the
                // dividend's bits above its lowest 12 are already a remainder
                ROUNDING: begin
                    remainder  <= rounded[32:QUOTIENT_BITS];
                    g_shift    <= {3'd0, rounded[QUOTIENT_BITS-1:0]};
                    correction <= '0;
                    steps      <= 4'(QUOTIENT_BITS - 1);
                    phase      <= DIVIDING;
                end

                // Restoring division by N.f(new), one quotient bit a cycle
                DIVIDING: begin
                    if (!trial[23]) begin
                        remainder  <= trial[21:0];
                        correction <= {correction[10:0], 1'b1};
                    end else begin
                        remainder  <= partial[21:0];
                        correction <= {correction[10:0], 1'b0};
                    end
                    g_shift <= g_shift << 1;
                    if (steps == 0)
                        phase <= LIMITING;
                    else
                        steps <= steps - 1'b1;
                end

                LIMITING: begin
                    if (rising)
                        g_scaled <= ({3'b0, correction} > g_before) ? 15'd0 : g_before - {3'b0, correction};
                    else if ({1'b0, g_before} + {4'b0, correction} > 16'd32767)
                        g_scaled <= 15'd32767;
                    else
                        g_scaled <= g_before + {3'b0, correction};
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
