// Start-up and channel sequencer, ref domain

`timescale 1ns/1ps

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        commit,
    input  logic        lms_enable,
    input  logic [5:0]  channel_integer,
    input  logic [15:0] channel_frac,

    input  logic        search_done,
    input  logic        trim_done,
    input  logic        window_done,
    input  logic        window_good,
    input  logic        phase_lost,
    input  logic [14:0] g,            // g of the last lock window
    input  logic        lms_fail,
    input  logic        ref_lost,      // the fb domain saw no reference for a while

    output logic [3:0]  state,
    output logic        bias_en,
    output logic        vco_en,
    output logic        preset,
    output logic        closed,
    output logic        dtc_en,
    output logic        search_start,
    output logic        trim_search,
    output logic        trim_track,
    output logic        windows_run,
    output logic        lms_run,
    output logic        lms_fine,
    output logic        near_integer,
    output logic [5:0]  active_integer,
    output logic [15:0] active_frac,
    output logic        locked,
    output logic        calibrated,
    output logic        lock_lost,
    output logic        new_preset,     // first cycle of each preset
    output logic [14:0] g_carried,      // g for gain_scale at that preset
    output logic        mean_held       // g_carried is the start-up calibration's mean
);

    localparam logic [3:0] RESET     = 4'd0;
    localparam logic [3:0] BIAS      = 4'd1;
    localparam logic [3:0] START     = 4'd2;
    localparam logic [3:0] IDLE      = 4'd3;
    localparam logic [3:0] PRESET    = 4'd4;
    localparam logic [3:0] SEARCH    = 4'd5;
    localparam logic [3:0] SETTLE    = 4'd6;
    localparam logic [3:0] TRIM      = 4'd7;
    localparam logic [3:0] CALIBRATE = 4'd8;
    localparam logic [3:0] QUALIFY   = 4'd9;
    localparam logic [3:0] LOCKED    = 4'd10;

    localparam int BIAS_CYCLES   = 128;
    localparam int START_CYCLES  = 128;
    localparam int PRESET_CYCLES = 16;
    localparam int SETTLE_CYCLES = 256;
    localparam int DTC_CYCLES    = 128;    // DTC enabled this far into the settling
    localparam int QUALIFY_GOOD  = 3;
    localparam int QUALIFY_TRIES = 8;
    localparam int CAL_WINDOWS   = 16;
    localparam int CAL_BLOCKS    = 32;
    localparam int CAL_TOLERANCE = 32;     // 2 codes of g over one block of windows
    localparam int LMS_CYCLES    = 384;    // g follows the oscillator period of a new channel
    localparam int MEAN_BLOCKS   = 16;     // blocks averaged once g has stopped moving
    localparam int MEAN_SHIFT    = 8;      // log2 of the windows averaged, 16 per block

    // Start-up calibration runs at 30.414, a mid-range fraction whose residues
    // spread evenly over the period: at 30.5 the residue is only 0 or 1/2, so
    // (r - 1/2) has a mean and a trim held at a rail would bias g
    localparam logic [5:0]  CAL_INTEGER = 6'd30;
    localparam logic [15:0] CAL_FRAC    = 16'h6A09;

    logic [8:0]  timer;
    logic        pending;
    logic        calibrating;
    logic [3:0]  good;
    logic [3:0]  tries;
    logic [4:0]  windows;
    logic [5:0]  blocks;
    logic [14:0] g_mark;
    logic [15:0] g_change;
    logic        averaging;
    logic [3:0]  mean_blocks;
    logic [22:0] g_sum;
    logic        averaged;
    logic        fractional;
    logic        lms_channel;

    assign active_integer = calibrating ? CAL_INTEGER : channel_integer;
    assign active_frac    = calibrating ? CAL_FRAC : channel_frac;
    assign fractional     = (active_frac != 16'd0);
    assign near_integer   = (active_frac <= 16'd1024) || (active_frac >= 16'd64512);
    assign g_change       = (g > g_mark) ? {1'b0, g - g_mark} : {1'b0, g_mark - g};

    assign bias_en     = (state != RESET);
    assign vco_en      = (state != RESET) && (state != BIAS);
    assign preset      = (state == PRESET) || (state == SEARCH);
    assign closed      = (state >= SETTLE);
    assign dtc_en      = fractional && ((state == SETTLE && timer < 9'(SETTLE_CYCLES - DTC_CYCLES)) || state >= TRIM);
    assign trim_track  = (state >= CALIBRATE);
    assign windows_run = (state >= CALIBRATE);
    assign lms_channel = lms_enable && fractional;
    assign lms_run     = lms_channel && (state >= CALIBRATE);
    assign lms_fine    = (state >= QUALIFY);
    assign locked      = (state == LOCKED) && !(fractional && lms_fail);
    assign new_preset  = (state == PRESET) && (timer == 9'(PRESET_CYCLES - 1));
    assign averaged    = averaging && (mean_blocks == 4'(MEAN_BLOCKS - 1));

    // Carry the mean of the averaged blocks out of the start-up calibration
    // to every later channel. A snapshot of g still holds the LMS's wander,
    // and on a fraction with few residues (31.5 uses codes 0 and g/2 alone)
    // the LMS fits g to the DTC's delay at those codes, not to the whole range.
    assign g_carried = mean_held ? g_sum[MEAN_SHIFT +: 15] : g;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= RESET;
            timer        <= '0;
            pending      <= 1'b0;
            calibrating  <= 1'b0;
            calibrated   <= 1'b0;
            good         <= '0;
            tries        <= '0;
            windows      <= '0;
            blocks       <= '0;
            g_mark       <= '0;
            averaging    <= 1'b0;
            mean_blocks  <= '0;
            g_sum        <= '0;
            mean_held    <= 1'b0;
            search_start <= 1'b0;
            trim_search  <= 1'b0;
            lock_lost    <= 1'b0;
        end else begin
            search_start <= 1'b0;
            trim_search  <= 1'b0;
            if (commit)
                pending <= 1'b1;
            if (timer != 0)
                timer <= timer - 1'b1;

            // A new channel restarts from the preset once the oscillator runs
            if (commit && state >= PRESET) begin
                pending     <= 1'b0;
                calibrating <= calibrating && !calibrated;
                lock_lost   <= 1'b0;
                timer       <= 9'(PRESET_CYCLES - 1);
                state       <= PRESET;

            // A reference that stopped may have left the loop anywhere
            end else if (ref_lost && state > PRESET) begin
                lock_lost <= lock_lost || (state == LOCKED);
                timer     <= 9'(PRESET_CYCLES - 1);
                state     <= PRESET;
            end else begin
                case (state)
                    RESET: begin
                        timer <= 9'(BIAS_CYCLES - 1);
                        state <= BIAS;
                    end

                    BIAS:
                        if (timer == 0) begin
                            timer <= 9'(START_CYCLES - 1);
                            state <= START;
                        end

                    START:
                        if (timer == 0)
                            state <= IDLE;

                    IDLE:
                        if (pending) begin
                            pending     <= 1'b0;
                            calibrating <= lms_enable && !calibrated;
                            timer       <= 9'(PRESET_CYCLES - 1);
                            state       <= PRESET;
                        end

                    PRESET:
                        if (timer == 0) begin
                            search_start <= 1'b1;
                            state        <= SEARCH;
                        end

                    SEARCH:
                        if (search_done) begin
                            timer <= 9'(SETTLE_CYCLES - 1);
                            state <= SETTLE;
                        end

                    SETTLE:
                        if (timer == 0) begin
                            trim_search <= 1'b1;
                            state       <= TRIM;
                        end

                    TRIM:
                        if (trim_done) begin
                            good    <= '0;
                            tries   <= '0;
                            windows <= '0;
                            blocks  <= '0;
                            averaging <= 1'b0;
                            g_mark  <= g;
                            timer   <= 9'(LMS_CYCLES - 1);
                            state   <= (calibrating || (lms_channel && !near_integer)) ? CALIBRATE : QUALIFY;
                        end

                    // The start-up calibration runs until g stops moving; on
                    // a later channel LMS runs for a fixed time before lock
                    CALIBRATE:
                        if (!calibrating && timer == 0) begin
                            state <= QUALIFY;
                        end else if (window_done) begin
                            if (!window_good) begin
                                // Lost on the calibration channel: search again
                                timer <= 9'(PRESET_CYCLES - 1);
                                state <= PRESET;
                            end else if (!calibrating) begin
                                windows <= '0;
                            end else begin
                                if (averaging)
                                    g_sum <= g_sum + {8'd0, g};
                                if (windows != 5'(CAL_WINDOWS - 1)) begin
                                    windows <= windows + 1'b1;
                                end else begin
                                    windows <= '0;
                                    g_mark  <= g;
                                    if (lms_fail || averaged) begin
                                        // End the calibration with the mean, or at once on a failure
                                        mean_held   <= averaged && !lms_fail;
                                        averaging   <= 1'b0;
                                        calibrating <= 1'b0;
                                        calibrated  <= 1'b1;
                                        timer       <= 9'(PRESET_CYCLES - 1);
                                        state       <= PRESET;
                                    end else if (averaging) begin
                                        mean_blocks <= mean_blocks + 1'b1;
                                    end else begin
                                        // Average g once it has stopped moving; the sum starts at half an LSB of the mean
                                        blocks <= blocks + 1'b1;
                                        if (g_change < 16'(CAL_TOLERANCE) || blocks == 6'(CAL_BLOCKS - 1)) begin
                                            averaging   <= 1'b1;
                                            mean_blocks <= '0;
                                            g_sum       <= 23'(2 ** (MEAN_SHIFT - 1));
                                        end
                                    end
                                end
                            end
                        end

                    QUALIFY:
                        if (window_done) begin
                            if (window_good) begin
                                good <= good + 1'b1;
                                if (good == 4'(QUALIFY_GOOD - 1))
                                    state <= LOCKED;
                            end else begin
                                good  <= '0;
                                tries <= tries + 1'b1;
                                if (tries == 4'(QUALIFY_TRIES - 1)) begin
                                    timer <= 9'(PRESET_CYCLES - 1);
                                    state <= PRESET;
                                end
                            end
                        end

                    LOCKED:
                        if ((window_done && !window_good) || phase_lost) begin
                            lock_lost <= 1'b1;
                            timer     <= 9'(PRESET_CYCLES - 1);
                            state     <= PRESET;
                        end

                    default: state <= RESET;
                endcase
            end
        end
    end

endmodule
