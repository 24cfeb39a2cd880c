// Clock and detector timing around pll_logic for the cocotb bench

`timescale 1ns/1ps

module logic_tb (
    input  logic        rst_n,
    input  logic [31:0] stimulus,   // tick, aligned, bbpd delay (ps), presc edges, bbpd_q, fb edges, ref
    input  logic [15:0] fb_phase,   // fb's rising edge after ref's, ps, when aligned
    input  logic [21:0] bus,        // wr, addr, wdata
    output logic [63:0] observed,
    output logic [15:0] rdata
);

    logic        clk_ref = 1'b0;
    logic        clk_fb = 1'b0;
    logic        bbpd_q = 1'b0;
    logic [11:0] fcount = '0;

    logic        fcount_gate;
    logic        fcount_clear;
    logic        bias_en;
    logic        vco_en;
    logic [4:0]  band;
    logic        preset;
    logic        cp_en;
    logic [4:0]  cp_code;
    logic [4:0]  vco_code;
    logic [4:0]  trim;
    logic [4:0]  p;
    logic [1:0]  s;
    logic [10:0] code;
    logic        dtc_en;
    logic        locked;
    logic        lms_fail;

    pll_logic dut (
        .clk_ref(clk_ref), .clk_fb(clk_fb), .rst_n(rst_n),
        .addr(bus[19:16]), .wdata(bus[15:0]), .wr(bus[20]), .rdata(rdata),
        .bbpd_q(bbpd_q), .fcount_count(fcount),
        .fcount_gate(fcount_gate), .fcount_clear(fcount_clear),
        .bias_en(bias_en), .vco_en(vco_en), .band(band), .preset(preset),
        .cp_en(cp_en), .cp_code(cp_code), .vco_code(vco_code), .trim(trim),
        .p(p), .s(s), .code(code), .dtc_en(dtc_en),
        .locked(locked), .lms_fail(lms_fail)
    );

    assign observed = {15'd0, vco_code, dut.state, dut.sequencing.lock_lost, vco_en, bias_en,
                       lms_fail, locked, dtc_en, preset, cp_en, cp_code, trim, band,
                       code, s, p};

    // Play one reference period from each new stimulus: a second fb edge
    // at 1.5 ns, ref rising at 4 ns (the plant's reference edge), fb at
    // 5 ns, bbpd_q after its delay, ref falling at 7.9 ns, fcount at 7.95 ns.
    // With the aligned bit set, fb rises at 4 ns plus fb_phase instead, as the
    // locked loop brings it onto ref's edge from either side.
    real bbpd_delay;
    real fb_time;

    always @(negedge rst_n) begin
        fcount = '0;
        bbpd_q = 1'b0;
    end

    always @(stimulus[31]) begin
        bbpd_delay = stimulus[29:17] / 1000.0;
        fb_time = stimulus[30] ? 4.0 + $signed(fb_phase) / 1000.0 : 5.0;
        fork
            begin
                if (stimulus[2:1] == 2'd2) begin
                    #1.5 clk_fb = 1'b1;
                    #1.0 clk_fb = 1'b0;
                end
            end
            begin
                #4.0;
                if (stimulus[0])
                    clk_ref = 1'b1;
            end
            begin
                #(fb_time);
                if (stimulus[2:1] != 2'd0) begin
                    clk_fb = 1'b1;
                    // Take bbpd_q's value now: a delay past 3 ns ends after
                    // the next stimulus has been written
                    bbpd_q <= #(bbpd_delay) stimulus[3];
                    #1.0 clk_fb = 1'b0;
                end
            end
        join_none
        #7.9 clk_ref = 1'b0;
        #0.05;
        if (fcount_clear)
            fcount = '0;
        else if (fcount_gate)
            fcount = fcount + 12'(stimulus[16:4]);
    end

endmodule
