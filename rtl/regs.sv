// Register block, ref domain

`timescale 1ns/1ps

module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        wr,
    output logic [15:0] rdata,

    // Status and read-back
    input  logic [15:0] status,
    input  logic [4:0]  band,
    input  logic [4:0]  trim,
    input  logic [14:0] g,

    // Settings
    output logic [5:0]  channel_integer,
    output logic [15:0] channel_frac,
    output logic        commit,          // one cycle after an accepted commit
    output logic        refused,
    output logic        lms_enable,
    output logic [4:0]  pump_base
);

    localparam logic [3:0] CONTROL          = 4'd0;
    localparam logic [3:0] INTEGER          = 4'd1;
    localparam logic [3:0] FRACTION         = 4'd2;
    localparam logic [3:0] COMMIT           = 4'd3;
    localparam logic [3:0] STATUS           = 4'd4;
    localparam logic [3:0] CHANNEL_INTEGER  = 4'd5;
    localparam logic [3:0] CHANNEL_FRACTION = 4'd6;
    localparam logic [3:0] TUNING           = 4'd7;
    localparam logic [3:0] GAIN             = 4'd8;
    localparam logic [3:0] PUMP             = 4'd9;

    logic [5:0]  shadow_integer;
    logic [15:0] shadow_frac;
    logic        in_range;

    // Accept 30.0 to 31.5: any fraction with integer 30, up to one half with 31
    assign in_range = (shadow_integer == 6'd30) ||
                      (shadow_integer == 6'd31 && shadow_frac <= 16'h8000);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            shadow_integer  <= 6'd30;
            shadow_frac     <= '0;
            channel_integer <= 6'd30;
            channel_frac    <= '0;
            commit          <= 1'b0;
            refused         <= 1'b0;
            lms_enable      <= 1'b1;
            pump_base       <= 5'd16;
        end else begin
            commit <= 1'b0;
            if (wr) begin
                case (addr)
                    CONTROL:  lms_enable     <= wdata[0];
                    INTEGER:  shadow_integer <= wdata[5:0];
                    FRACTION: shadow_frac    <= wdata;
                    PUMP:     pump_base      <= wdata[4:0];
                    COMMIT: begin
                        // Apply the pair as one, or keep the old channel
                        if (in_range) begin
                            channel_integer <= shadow_integer;
                            channel_frac    <= shadow_frac;
                            commit          <= 1'b1;
                            refused         <= 1'b0;
                        end else begin
                            refused <= 1'b1;
                        end
                    end
                    default: ;
                endcase
            end
        end
    end

    // Read back, one cycle after the address
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= '0;
        end else begin
            case (addr)
                CONTROL:          rdata <= {15'd0, lms_enable};
                INTEGER:          rdata <= {10'd0, shadow_integer};
                FRACTION:         rdata <= shadow_frac;
                STATUS:           rdata <= status;
                CHANNEL_INTEGER:  rdata <= {10'd0, channel_integer};
                CHANNEL_FRACTION: rdata <= channel_frac;
                TUNING:           rdata <= {3'd0, trim, 3'd0, band};
                GAIN:             rdata <= {1'b0, g};
                PUMP:             rdata <= {11'd0, pump_base};
                default:          rdata <= '0;
            endcase
        end
    end

endmodule
