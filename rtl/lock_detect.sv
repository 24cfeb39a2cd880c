// Lock detection, ref domain

`timescale 1ns/1ps

module lock_detect (
    input  logic        clk,          // ref
    input  logic        rst_n,
    input  logic        run,
    input  logic [11:0] count,        // fcount
    input  logic        sign,         // bbpd_q, synchronised
    input  logic        trim_at_rail,

    // Snapshot handshake with the fb domain
    output logic        request,
    input  logic        acknowledge,
    input  logic [7:0]  fb_edges,
    input  logic [11:0] p_total,
    input  logic [14:0] fb_g,
    input  logic        fb_fail,

    output logic        gate,
    output logic        clear,
    output logic        window_done,
    output logic        window_good,
    output logic        slip,
    output logic        count_error,
    output logic        phase_lost,
    output logic [14:0] g,
    output logic        lms_fail
);

    localparam int WINDOW  = 64;
    localparam int TIMEOUT = 16;
    localparam int BLOCK   = 1024;

    typedef enum logic [2:0] {IDLE, CLEARING, OPEN, WAITING, JUDGING} phase_t;

    phase_t             phase;
    logic [7:0]         timer;
    logic               request_posedge;
    logic               acknowledge_sync;
    logic               acknowledge_seen;
    logic [1:0]         snapshots;
    logic [7:0]         edges_open;
    logic [11:0]        p_open;
    logic [7:0]         edges_close;
    logic [11:0]        p_close;
    logic [7:0]         edges;
    logic [11:0]        expected;
    logic signed [12:0] error;
    logic [9:0]         block_timer;
    logic [10:0]        late;
    logic signed [11:0] late_excess;

    sync2 acknowledge_synchroniser (.clk(clk), .rst_n(rst_n), .d(acknowledge), .q(acknowledge_sync));

    // Launch the request on the falling edge: in lock fb coincides with ref,
    // so a request launched on the rising edge could reach the fb domain one
    // edge early or late, and the two snapshots of a window would differ
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            request <= 1'b0;
        else
            request <= request_posedge;
    end

    assign edges    = edges_close - edges_open;
    assign expected = p_close - p_open;
    assign error    = $signed({1'b0, count}) - $signed({1'b0, expected});

    // Count windows: clear, open for 64 cycles, wait for both snapshots, judge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase            <= IDLE;
            timer            <= '0;
            request_posedge  <= 1'b0;
            acknowledge_seen <= 1'b0;
            snapshots        <= '0;
            edges_open       <= '0;
            p_open           <= '0;
            edges_close      <= '0;
            p_close          <= '0;
            gate             <= 1'b0;
            clear            <= 1'b0;
            window_done      <= 1'b0;
            window_good      <= 1'b0;
            slip             <= 1'b0;
            count_error      <= 1'b0;
            g                <= 15'h4000;
            lms_fail         <= 1'b0;
        end else begin
            window_done      <= 1'b0;
            acknowledge_seen <= acknowledge_sync;

            // Take each snapshot as its acknowledge arrives
            if (acknowledge_sync != acknowledge_seen) begin
                g        <= fb_g;
                lms_fail <= fb_fail;
                if (snapshots == 2'd0) begin
                    edges_open <= fb_edges;
                    p_open     <= p_total;
                end else begin
                    edges_close <= fb_edges;
                    p_close     <= p_total;
                end
                snapshots <= snapshots + 1'b1;
            end

            // Stop at once when the sequence leaves lock detection, so that
            // the gate never overlaps a band search count
            if (!run && phase != IDLE) begin
                gate  <= 1'b0;
                clear <= 1'b0;
                phase <= IDLE;
            end else case (phase)
                IDLE: begin
                    gate  <= 1'b0;
                    clear <= 1'b0;
                    if (run) begin
                        clear <= 1'b1;
                        phase <= CLEARING;
                    end
                end

                CLEARING: begin
                    clear           <= 1'b0;
                    gate            <= 1'b1;
                    request_posedge <= ~request_posedge;
                    snapshots       <= '0;
                    timer           <= 8'(WINDOW - 1);
                    phase           <= OPEN;
                end

                OPEN: begin
                    if (timer == 0) begin
                        gate            <= 1'b0;
                        request_posedge <= ~request_posedge;
                        timer           <= 8'(TIMEOUT - 1);
                        phase           <= WAITING;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                WAITING: begin
                    // A missing fb clock leaves a snapshot out: judge it as a slip
                    if (snapshots == 2'd2 || timer == 0)
                        phase <= JUDGING;
                    else
                        timer <= timer - 1'b1;
                end

                JUDGING: begin
                    slip        <= (snapshots != 2'd2) || (edges != 8'(WINDOW));
                    count_error <= (error > 13'sd1) || (error < -13'sd1);
                    window_good <= (snapshots == 2'd2) && (edges == 8'(WINDOW)) &&
                                   (error <= 13'sd1) && (error >= -13'sd1);
                    window_done <= 1'b1;
                    if (run) begin
                        clear <= 1'b1;
                        phase <= CLEARING;
                    end else begin
                        phase <= IDLE;
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

    // Sign mean over blocks of 1024 cycles; the verdict holds until the next block
    assign late_excess = $signed({1'b0, late}) - 12'sd512;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            block_timer <= '0;
            late        <= '0;
            phase_lost  <= 1'b0;
        end else begin
            if (!run) begin
                block_timer <= '0;
                late        <= '0;
                phase_lost  <= 1'b0;
            end else if (block_timer == 10'(BLOCK - 1)) begin
                block_timer <= '0;
                late        <= {10'd0, sign};
                phase_lost  <= trim_at_rail &&
                               (late_excess > 12'sd460 || late_excess < -12'sd460);
            end else begin
                block_timer <= block_timer + 1'b1;
                late        <= late + {10'd0, sign};
            end
        end
    end

endmodule
