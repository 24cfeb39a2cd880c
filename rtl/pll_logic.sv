// PLL logic top

`timescale 1ns/1ps

module pll_logic (
    input  logic        clk_ref,
    input  logic        clk_fb,
    input  logic        rst_n,

    // Register bus, ref domain
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        wr,
    output logic [15:0] rdata,

    // Analog blocks
    input  logic        bbpd_q,
    input  logic [11:0] fcount_count,
    output logic        fcount_gate,
    output logic        fcount_clear,
    output logic        bias_en,
    output logic        vco_en,
    output logic [4:0]  band,
    output logic        preset,
    output logic        cp_en,
    output logic [4:0]  cp_code,
    output logic [4:0]  vco_code,
    output logic [4:0]  trim,
    output logic [4:0]  p,
    output logic [1:0]  s,
    output logic [10:0] code,
    output logic        dtc_en,

    output logic        locked,
    output logic        lms_fail
);

    logic        ref_rst_n;
    logic        fb_rst_n;

    // Ref domain
    logic [5:0]  channel_integer;
    logic [15:0] channel_frac;
    logic        commit;
    logic        refused;
    logic        lms_enable;
    logic [4:0]  pump_base;
    logic [3:0]  state;
    logic        search_start;
    logic        search_done;
    logic        search_gate;
    logic        search_clear;
    logic        trim_search;
    logic        trim_track;
    logic        trim_done;
    logic        trim_at_rail;
    logic        windows_run;
    logic        window_gate;
    logic        window_clear;
    logic        window_done;
    logic        window_good;
    logic        slip;
    logic        count_error;
    logic        phase_lost;
    logic        lms_run;
    logic        lms_fine;
    logic        near_integer;
    logic [5:0]  active_integer;
    logic [15:0] active_frac;
    logic        calibrated;
    logic        lock_lost;
    logic        sequence_locked;
    logic [14:0] g_snapshot;
    logic [14:0] g_carried;
    logic        mean_held;
    logic        fail_snapshot;
    logic        sign;
    logic        request;
    logic        ref_beat;
    logic        ref_alive_sync;
    logic        new_preset;
    logic [14:0] g_scaled;
    logic        g_load;
    logic [15:0] status;
    logic [5:0]  modulator_integer;
    logic [15:0] modulator_frac;
    logic        dtc_enable;

    // fb domain
    logic [5:0]  fb_integer;
    logic [15:0] fb_frac;
    logic        fb_dtc_en;
    logic        fb_lms_run;
    logic        fb_lms_fine;
    logic        fb_near_integer;
    logic        ref_alive;
    logic [15:0] residue;
    logic [14:0] g;
    logic        fb_fail;
    logic        acknowledge;
    logic [7:0]  held_edges;
    logic [11:0] held_p_total;
    logic [14:0] held_g;
    logic        held_fail;
    logic        load_sync;
    logic        load_seen;

    reset_sync ref_reset (.clk(clk_ref), .rst_n(rst_n), .rst_sync_n(ref_rst_n));
    reset_sync fb_reset (.clk(clk_fb), .rst_n(rst_n), .rst_sync_n(fb_rst_n));

    // Registers and sequence
    assign status = {4'd0, state, 1'b0, lock_lost, calibrated, slip, count_error, refused, lms_fail, sequence_locked};

    regs registers (
        .clk(clk_ref), .rst_n(ref_rst_n),
        .addr(addr), .wdata(wdata), .wr(wr), .rdata(rdata),
        .status(status), .band(band), .trim(trim), .g(g_snapshot),
        .channel_integer(channel_integer), .channel_frac(channel_frac),
        .commit(commit), .refused(refused), .lms_enable(lms_enable), .pump_base(pump_base)
    );

    // Pump code from the base and the band in use
    pump_code pump (
        .clk(clk_ref), .rst_n(ref_rst_n), .base(pump_base), .quarter(band[4:3]), .cp_code(cp_code)
    );

    // Tank current from the band in use
    tank_code tank (
        .clk(clk_ref), .rst_n(ref_rst_n), .band(band), .vco_code(vco_code)
    );

    sequencer sequencing (
        .clk(clk_ref), .rst_n(ref_rst_n),
        .commit(commit), .lms_enable(lms_enable),
        .channel_integer(channel_integer), .channel_frac(channel_frac),
        .search_done(search_done), .trim_done(trim_done),
        .window_done(window_done), .window_good(window_good), .phase_lost(phase_lost),
        .g(g_snapshot), .lms_fail(fail_snapshot), .ref_lost(!ref_alive_sync),
        .state(state), .bias_en(bias_en), .vco_en(vco_en), .preset(preset), .closed(cp_en),
        .dtc_en(dtc_enable), .search_start(search_start), .trim_search(trim_search),
        .trim_track(trim_track), .windows_run(windows_run), .lms_run(lms_run), .lms_fine(lms_fine),
        .near_integer(near_integer), .active_integer(active_integer), .active_frac(active_frac),
        .locked(sequence_locked), .calibrated(calibrated), .lock_lost(lock_lost),
        .new_preset(new_preset), .g_carried(g_carried), .mean_held(mean_held)
    );

    band_search search (
        .clk(clk_ref), .rst_n(ref_rst_n), .start(search_start),
        .channel_integer(active_integer), .channel_frac(active_frac), .count(fcount_count),
        .band(band), .gate(search_gate), .clear(search_clear), .done(search_done)
    );

    // Carry g to each new channel
    gain_scale scale (
        .clk(clk_ref), .rst_n(ref_rst_n), .start(new_preset), .from_calibration(mean_held),
        .channel_integer(active_integer), .channel_frac(active_frac), .g(g_carried),
        .g_scaled(g_scaled), .load(g_load)
    );

    // Learn from the fb domain that the reference went missing
    sync2 alive_synchroniser (.clk(clk_ref), .rst_n(ref_rst_n), .d(ref_alive), .q(ref_alive_sync));

    // Sample the detector in the ref domain for the trim and the sign mean
    sync2 sign_synchroniser (.clk(clk_ref), .rst_n(ref_rst_n), .d(bbpd_q), .q(sign));

    trim detector_trim (
        .clk(clk_ref), .rst_n(ref_rst_n), .search(trim_search), .track(trim_track),
        .sign(sign), .trim(trim), .done(trim_done), .at_rail(trim_at_rail)
    );

    lock_detect lock (
        .clk(clk_ref), .rst_n(ref_rst_n), .run(windows_run), .count(fcount_count),
        .sign(sign), .trim_at_rail(trim_at_rail),
        .request(request), .acknowledge(acknowledge),
        .fb_edges(held_edges), .p_total(held_p_total), .fb_g(held_g), .fb_fail(held_fail),
        .gate(window_gate), .clear(window_clear), .window_done(window_done),
        .window_good(window_good), .slip(slip), .count_error(count_error),
        .phase_lost(phase_lost), .g(g_snapshot), .lms_fail(fail_snapshot)
    );

    assign fcount_gate  = search_gate | window_gate;
    assign fcount_clear = search_clear | window_clear;
    assign lms_fail     = fail_snapshot;
    assign dtc_en       = dtc_enable;

    // Drop the lock flag at once when the reference stops, since the ref
    // domain that judges lock stops with it
    assign locked = sequence_locked && ref_alive;

    // Hold S at 0 while the loop is open, so the prescaler divides by 2
    assign modulator_integer = preset ? {active_integer[5:1], 1'b0} : active_integer;
    assign modulator_frac    = preset ? 16'd0 : active_frac;

    // Toggle the reference beat on the falling edge: in lock fb's rising edge
    // coincides with ref's, so a beat launched there would be taken before or
    // after its toggle by the sign of the phase, and the watchdog would see
    // a stopped reference
    always_ff @(negedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n)
            ref_beat <= 1'b0;
        else
            ref_beat <= ~ref_beat;
    end

    // Quasi-static settings into the fb domain; they leave reset at N = 30
    // so that the counter never loads P = 0
    sync2 #(.WIDTH(26), .START({6'd30, 20'd0})) settings_synchroniser (
        .clk(clk_fb), .rst_n(fb_rst_n),
        .d({modulator_integer, modulator_frac, dtc_enable, lms_run, lms_fine, near_integer}),
        .q({fb_integer, fb_frac, fb_dtc_en, fb_lms_run, fb_lms_fine, fb_near_integer})
    );

    modulator modulate (
        .clk(clk_fb), .rst_n(fb_rst_n),
        .integer_part(fb_integer), .frac(fb_frac), .g(g), .dtc_en(fb_dtc_en),
        .p(p), .s(s), .code(code), .residue(residue)
    );

    // Take the scaled g once its toggle has crossed; g_scaled is then stable
    sync2 load_synchroniser (.clk(clk_fb), .rst_n(fb_rst_n), .d(g_load), .q(load_sync));

    always_ff @(posedge clk_fb or negedge fb_rst_n) begin
        if (!fb_rst_n)
            load_seen <= 1'b0;
        else
            load_seen <= load_sync;
    end

    lms calibrate (
        .clk(clk_fb), .rst_n(fb_rst_n),
        .load(load_sync != load_seen), .load_value(g_scaled),
        .enable(fb_lms_run && fb_dtc_en && ref_alive), .near_integer(fb_near_integer), .fine(fb_lms_fine), .frac(fb_frac),
        .residue(residue), .bbpd_q(bbpd_q), .g(g), .fail(fb_fail)
    );

    fb_counts counts (
        .clk(clk_fb), .rst_n(fb_rst_n), .p(p), .g(g), .fail(fb_fail),
        .request(request), .ref_beat(ref_beat), .acknowledge(acknowledge),
        .held_edges(held_edges), .held_p_total(held_p_total), .held_g(held_g),
        .held_fail(held_fail), .ref_alive(ref_alive)
    );

endmodule
