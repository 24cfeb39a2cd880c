// DTC gain calibration by sign-data LMS, fb domain

`timescale 1ns/1ps

module lms #(
    parameter int MU_SHIFT = 13,     // mid-range step, centred residue / 2^13 in 1/16 code
    parameter int MU_FINE  = 15,     // the same once lock is qualified, / 2^15
    parameter int MU_WRAP  = 2       // near-integer step per late count, in 1/16 code
) (
    input  logic        clk,         // fb
    input  logic        rst_n,
    input  logic        enable,
    input  logic        near_integer,
    input  logic        fine,        // the smaller step
    input  logic [15:0] frac,
    input  logic [15:0] residue,     // accumulator before this edge's add
    input  logic        bbpd_q,
    input  logic        load,        // take load_value, while LMS is off
    input  logic [14:0] load_value,
    output logic [14:0] g,
    output logic        fail
);

    localparam logic [14:0] START = 15'h4000;

    // Pair each sign with the residue of the edge it judges: the sign of
    // fb edge k+1 is captured at edge k+2, and that edge's delay was coded
    // from the residue seen at edge k
    logic [15:0] residue_delay [0:3];
    logic        sign;
    logic [2:0]  valid;
    logic [7:0]  history;
    logic [3:0]  late_before;
    logic [3:0]  late_after;
    logic [2:0]  after_count;
    logic        waiting;
    logic        falling;
    logic [8:0]  rail_count;

    logic [15:0]        paired;
    logic [15:0]        previous;
    logic signed [16:0] centred;
    logic signed [16:0] delta;
    logic signed [17:0] next;
    logic               jump_down;
    logic               jump_up;
    logic [3:0]         late_history;
    logic [3:0]         late_total;
    logic               update;
    logic signed [16:0] delta_held;
    logic               apply;
    logic               update_held;
    logic               rail_hit;
    logic               rail_miss;
    logic [15:0]        lowest;
    logic [15:0]        residue_mean;
    logic [16:0]        magnitude;
    logic [16:0]        rounded;
    logic signed [16:0] step_size;

    assign paired     = residue_delay[2];
    assign previous   = residue_delay[3];
    assign jump_down  = (previous > paired) && (previous - paired > 16'h8000);
    assign jump_up    = (paired > previous) && (paired - previous > 16'h8000);
    assign late_total = late_after + {3'd0, sign};
    assign update     = !near_integer || (waiting && after_count == 3'd7);

    // Centre the residue on its own mean, 1/2 less half its smallest step
    // (the fraction's lowest set bit): at 30.5 the residue is 0 or 1/2, and
    // centred on 1/2 it would turn the sign's mean, which the trim's toggle
    // sets, into a drift of g
    assign lowest  = frac & (~frac + 16'd1);
    assign centred = $signed({1'b0, paired}) - $signed({1'b0, residue_mean});

    // Scale the centred residue, rounding its size half down so that
    // equal and opposite residues give equal and opposite steps
    assign magnitude = centred[16] ? -centred : centred;
    assign rounded   = fine ? ((magnitude + 17'(2 ** (MU_FINE - 1) - 1)) >> MU_FINE)
                            : ((magnitude + 17'(2 ** (MU_SHIFT - 1) - 1)) >> MU_SHIFT);
    assign step_size = centred[16] ? -$signed(rounded) : $signed(rounded);

    // Count the late signs of the eight edges before this one
    always_comb begin
        late_history = '0;
        for (int i = 0; i < 8; i++)
            late_history = late_history + {3'd0, history[i]};
    end

    // Form the update
    always_comb begin
        delta = '0;
        if (!near_integer) begin
            // g += mu e (r - 1/2), e = +1 when fb was early
            delta = sign ? -step_size : step_size;
        end else if (waiting && after_count == 3'd7) begin
            // Across a wrap a gain too large moves fb early, so the late
            // count falls; the opposite jump turns the sign over
            if (falling)
                delta = $signed(17'(MU_WRAP)) * ($signed({13'd0, late_total}) - $signed({13'd0, late_before}));
            else
                delta = $signed(17'(MU_WRAP)) * ($signed({13'd0, late_before}) - $signed({13'd0, late_total}));
        end
    end

    // Apply the update an edge later, to keep the add and the rail checks
    // out of the sign's path
    assign next = $signed({3'd0, g}) + delta_held;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < 4; i++)
                residue_delay[i] <= '0;
            sign         <= 1'b0;
            valid        <= '0;
            history      <= '0;
            late_before  <= '0;
            late_after   <= '0;
            after_count  <= '0;
            waiting      <= 1'b0;
            falling      <= 1'b0;
            rail_count   <= '0;
            delta_held   <= '0;
            apply        <= 1'b0;
            update_held  <= 1'b0;
            rail_hit     <= 1'b0;
            rail_miss    <= 1'b0;
            residue_mean <= 16'h8000;
            g            <= START;
            fail         <= 1'b0;
        end else begin
            residue_delay[0] <= residue;
            for (int i = 1; i < 4; i++)
                residue_delay[i] <= residue_delay[i-1];
            residue_mean <= 16'h8000 - {1'b0, lowest[15:1]};
            sign         <= bbpd_q;
            valid        <= enable ? {valid[1:0], 1'b1} : 3'd0;
            delta_held   <= '0;
            apply        <= 1'b0;
            update_held  <= 1'b0;

            if (!enable) begin
                waiting <= 1'b0;
            end else if (valid == 3'b111) begin
                history     <= {history[6:0], sign};
                delta_held  <= delta;
                apply       <= 1'b1;
                update_held <= update;

                // Count the late signs on both sides of a residue jump
                if (near_integer) begin
                    if (waiting) begin
                        late_after  <= late_total;
                        after_count <= after_count + 1'b1;
                        if (after_count == 3'd7)
                            waiting <= 1'b0;
                    end else if (jump_down || jump_up) begin
                        waiting     <= 1'b1;
                        falling     <= jump_down;
                        late_before <= late_history;
                        late_after  <= {3'd0, sign};
                        after_count <= 3'd1;
                    end
                end
            end

            // Apply the held update within the rails, or take a scaled g
            if (apply) begin
                if (next < 0)
                    g <= 15'd0;
                else if (next > 18'sd32767)
                    g <= 15'd32767;
                else
                    g <= next[14:0];
            end
            if (load)
                g <= load_value;

            // Count the updates at a rail, an edge later
            rail_hit  <= apply && update_held && (next <= 0 || next >= 18'sd32767);
            rail_miss <= apply && update_held && !(next <= 0 || next >= 18'sd32767);
            if (rail_hit && rail_count != 9'd256)
                rail_count <= rail_count + 1'b1;
            else if (rail_miss)
                rail_count <= '0;
            if (rail_count == 9'd256)
                fail <= 1'b1;
        end
    end

endmodule
