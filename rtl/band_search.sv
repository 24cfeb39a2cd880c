// Band search by counting, ref domain

`timescale 1ns/1ps

module band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [5:0]  channel_integer,
    input  logic [15:0] channel_frac,
    input  logic [11:0] count,
    output logic [4:0]  band,
    output logic        gate,
    output logic        clear,
    output logic        done
);

    localparam int SETTLE = 8;
    localparam int COARSE = 32;
    localparam int FINE   = 256;

    typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, COMPARING, JUDGING} phase_t;

    phase_t             phase;
    logic [8:0]         timer;
    logic [2:0]         step;        // 4..0 coarse bits, then 5 and 6 for the fine counts
    logic               fine;
    logic [4:0]         result;
    logic signed [32:0] difference;
    logic signed [32:0] error;
    logic signed [32:0] first_error;
    logic [32:0]        error_size;
    logic [32:0]        first_size;
    logic [21:0]        ratio;
    logic [32:0]        scaled_count;
    logic [32:0]        target;
    logic [4:0]         kept;

    // Compare count 2^17 with W N.f 2^16, both exact; the channel is held
    // from the start, and the difference is registered before it is judged
    assign fine         = (step >= 3'd5);
    assign scaled_count = {4'd0, count, 17'd0};
    assign target       = fine ? {3'd0, ratio, 8'd0} : {6'd0, ratio, 5'd0};
    assign difference   = $signed(scaled_count) - $signed(target);
    assign error_size   = error[32] ? -error : error;
    assign first_size   = first_error[32] ? -first_error : first_error;

    // Clear the bit on trial when the band runs fast
    assign kept = (error > 0) ? (result & ~(5'd1 << step)) : result;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            timer       <= '0;
            step        <= '0;
            band        <= 5'b10000;    // the first trial, where the tank runs at every corner
            result      <= '0;
            gate        <= 1'b0;
            clear       <= 1'b0;
            done        <= 1'b0;
            first_error <= '0;
            error       <= '0;
            ratio       <= '0;
        end else begin
            done <= 1'b0;

            // A start restarts the search from any phase
            if (start) begin
                ratio  <= {channel_integer, channel_frac};
                step   <= 3'd4;
                band   <= 5'b10000;
                result <= 5'b10000;
                timer  <= 9'(SETTLE - 1);
                gate   <= 1'b0;
                clear  <= 1'b1;
                phase  <= SETTLING;
            end else case (phase)
                IDLE: begin
                    gate  <= 1'b0;
                    clear <= 1'b0;
                end

                SETTLING: begin
                    if (timer == 0) begin
                        clear <= 1'b0;
                        gate  <= 1'b1;
                        timer <= fine ? 9'(FINE - 1) : 9'(COARSE - 1);
                        phase <= COUNTING;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                COUNTING: begin
                    if (timer == 0) begin
                        gate  <= 1'b0;
                        phase <= COMPARING;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                COMPARING: begin
                    error <= difference;
                    phase <= JUDGING;
                end

                JUDGING: begin
                    timer <= 9'(SETTLE - 1);
                    clear <= 1'b1;
                    phase <= SETTLING;
                    if (!fine) begin
                        // Judge this bit, then try the next
                        if (step == 3'd0) begin
                            result <= kept;
                            band   <= kept;
                            step   <= 3'd5;
                        end else begin
                            result <= kept | (5'd1 << (step - 1'b1));
                            band   <= kept | (5'd1 << (step - 1'b1));
                            step   <= step - 1'b1;
                        end
                    end else if (step == 3'd5 && result != 5'd31) begin
                        // Count the band above next
                        first_error <= error;
                        band        <= result + 1'b1;
                        step        <= 3'd6;
                    end else begin
                        // Keep the nearer of the two
                        if (step == 3'd6 && error_size < first_size)
                            band <= result + 1'b1;
                        else
                            band <= result;
                        clear <= 1'b0;
                        done  <= 1'b1;
                        phase <= IDLE;
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

endmodule
