// Modulator wrapper for ngspice d_cosim

`timescale 1ns/1ps

// The Icarus shim passes each port as one 32-bit word, so the 40 input bits
// are split over two ports. Ports are taken inputs first, in declaration
// order, each MSB first. Outputs are inverted here when every bit leaves
// ngspice's dac_bridge through a kit inverter (invert = 1).
module modulator_cosim #(
    parameter bit invert = 1'b1
) (
    input  logic [8:0]  control,    // fb, rst_n, dtc_en, integer_part[5:0]
    input  logic [30:0] words,      // frac[15:0], g[14:0]
    output logic [17:0] levels      // {p[4:0], s[1:0], code[10:0]}, inverted if invert
);

    logic [4:0]  p;
    logic [1:0]  s;
    logic [10:0] code;

    modulator core (
        .clk          (control[8]),
        .rst_n        (control[7]),
        .dtc_en       (control[6]),
        .integer_part (control[5:0]),
        .frac         (words[30:15]),
        .g            (words[14:0]),
        .p            (p),
        .s            (s),
        .code         (code),
        .residue      ()
    );

    assign levels = invert ? ~{p, s, code} : {p, s, code};

endmodule
