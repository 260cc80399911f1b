// ==============================================================================
// ermis_regs.sv : ERMIS register block
// ==============================================================================

`timescale 1ns / 1ps

module ermis_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    input  logic [4:0] band,
    input  logic       lock,
    input  logic       cal_fail,
    input  logic       wake_fail_set,
    input  logic       ref_lost,
    input  logic       lost_set,
    input  logic [3:0] state,

    output logic [4:0] ratio,
    output logic [3:0] p,
    output logic       ratio_write,
    output logic       run,
    output logic       force_band,
    output logic [4:0] forced_band,
    output logic [7:0] hold_limit
);

    // ------------------------------------------------------------------------
    // Addresses and defaults
    // ------------------------------------------------------------------------

    localparam logic [2:0] ADDR_RATIO  = 3'd0;
    localparam logic [2:0] ADDR_CTRL   = 3'd1;
    localparam logic [2:0] ADDR_BAND   = 3'd2;
    localparam logic [2:0] ADDR_HOLD   = 3'd3;
    localparam logic [2:0] ADDR_STATUS = 3'd4;
    localparam logic [2:0] ADDR_LOSS   = 3'd5;

    localparam logic [7:0] RATIO_MIN   = 8'd16;
    localparam logic [7:0] RATIO_MAX   = 8'd28;

    // 70 units of 256 cycles is 71.7 us. The second cut's worst droop is
    // 0.0276% in 10 us at 125 C, at ff with Cc at 20 pF (model bench at ff,
    // commit e10d6c1), and 0.1% is kept for the ring's own wake error, so a wake
    // at the limit is within 0.1 + 0.0276 x 71.7 / 10 = 0.298%. 71 would give
    // 0.301%.
    localparam logic [7:0] HOLD_RESET  = 8'd70;

    logic err;
    logic wake_fail;
    logic lost_seen;
    logic ratio_ok;

    assign ratio_ok    = reg_wdata >= RATIO_MIN && reg_wdata <= RATIO_MAX;
    assign ratio_write = reg_we && reg_addr == ADDR_RATIO && ratio_ok;

    // ------------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ratio       <= 5'd28;
            p           <= 4'd12;
            run         <= 1'b1;
            force_band  <= 1'b0;
            forced_band <= 5'b10000;
            hold_limit  <= HOLD_RESET;
            err         <= 1'b0;
            wake_fail   <= 1'b0;
            lost_seen   <= 1'b0;
        end else begin
            if (wake_fail_set)
                wake_fail <= 1'b1;
            if (lost_set)
                lost_seen <= 1'b1;

            if (reg_we) begin
                case (reg_addr)
                    // p is N - 16, which is the low nibble of N from 16 to 31
                    ADDR_RATIO:
                        if (ratio_ok) begin
                            ratio <= reg_wdata[4:0];
                            p     <= reg_wdata[3:0];
                        end else begin
                            err <= 1'b1;
                        end
                    ADDR_CTRL: begin
                        run        <= reg_wdata[0];
                        force_band <= reg_wdata[1];
                    end
                    ADDR_BAND:
                        forced_band <= reg_wdata[4:0];
                    ADDR_HOLD:
                        hold_limit <= reg_wdata;
                    ADDR_STATUS: begin
                        err       <= 1'b0;
                        wake_fail <= wake_fail_set;
                    end
                    ADDR_LOSS:
                        lost_seen <= lost_set;
                    default: ;
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Reads
    // ------------------------------------------------------------------------

    always_comb begin
        case (reg_addr)
            ADDR_RATIO:  reg_rdata = {3'b000, ratio};
            ADDR_CTRL:   reg_rdata = {6'b000000, force_band, run};
            ADDR_BAND:   reg_rdata = {3'b000, band};
            ADDR_HOLD:   reg_rdata = hold_limit;
            ADDR_STATUS: reg_rdata = {state, wake_fail, err, cal_fail, lock};
            ADDR_LOSS:   reg_rdata = {6'b000000, lost_seen, ref_lost};
            default:     reg_rdata = 8'h00;
        endcase
    end

endmodule
