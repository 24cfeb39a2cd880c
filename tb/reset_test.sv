// Reset test of pll_logic: no output unknown after reset

`timescale 1ns/1ps

module reset_test;

    logic        clk_ref = 1'b0;
    logic        clk_fb = 1'b0;
    logic        rst_n;
    logic        fb_running = 1'b0;
    logic [3:0]  addr = '0;
    logic [15:0] wdata = '0;
    logic        wr = 1'b0;
    logic        bbpd_q = 1'b0;
    logic [11:0] fcount_count = '0;

    logic [15:0] rdata;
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

    logic [79:0] outputs;
    int          unknown;
    int          worst;

    pll_logic dut (.*);

    assign outputs = {rdata, fcount_gate, fcount_clear, bias_en, vco_en, band, preset, cp_en,
                      cp_code, vco_code, trim, p, s, code, dtc_en, locked, lms_fail};

    always #4.0 clk_ref = ~clk_ref;
    always #3.25 if (fb_running) clk_fb = ~clk_fb;

    // Count the output bits that are x or z
    function automatic int count_unknown(logic [79:0] value);
        int total = 0;
        for (int i = 0; i < 80; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                total++;
        return total;
    endfunction

    task automatic check(string when);
        unknown = count_unknown(outputs);
        worst = (unknown > worst) ? unknown : worst;
        $display("reset test: %0d unknown outputs %s", unknown, when);
    endtask

    initial begin
        worst = 0;

        // Assert reset from power-up, before any clock edge
        #0.5 rst_n = 1'b0;
        #0.5 check("in reset before any clock edge");

        // In reset with ref running, then fb as the oscillator starts
        #40 check("in reset with ref running");
        fb_running = 1'b1;
        #40 check("in reset with both clocks running");

        // Released, with every address read back
        rst_n = 1'b1;
        #80 check("after release");
        for (int address = 0; address < 16; address++) begin
            addr = 4'(address);
            #8;
            if (count_unknown(outputs) > worst) check($sformatf("reading address %0d", address));
        end
        #400 check("400 ns after release");

        $display("reset_unknown = %0d", worst);
        $finish;
    end

endmodule
