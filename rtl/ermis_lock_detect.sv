// ==============================================================================
// ermis_lock_detect.sv : lock and loss of lock from the slip flag
// ==============================================================================

`timescale 1ns / 1ps

module ermis_lock_detect #(
    parameter int QUIET  = 32,
    parameter int WINDOW = 16
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic slip,
    output logic lock,
    output logic rise
);

    localparam logic [5:0] QUIET_CODE  = QUIET;
    localparam logic [4:0] WINDOW_CODE = WINDOW;

    logic [5:0] quiet;
    logic [4:0] since;
    logic       lock_next;

    // ------------------------------------------------------------------------
    // Next lock state
    // ------------------------------------------------------------------------

    // since counts cycles from the last slip, that slip's cycle being 1, so a
    // second slip with since below WINDOW lies within WINDOW cycles of it.
    always_comb begin
        lock_next = lock;
        if (!enable)
            lock_next = 1'b0;
        else if (!lock)
            lock_next = !slip && quiet == QUIET_CODE - 1'b1;
        else if (slip && since < WINDOW_CODE)
            lock_next = 1'b0;
    end

    assign rise = lock_next && !lock;

    // ------------------------------------------------------------------------
    // Counters
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock  <= 1'b0;
            quiet <= '0;
            since <= WINDOW_CODE;
        end else if (!enable) begin
            lock  <= 1'b0;
            quiet <= '0;
            since <= WINDOW_CODE;
        end else begin
            lock <= lock_next;

            if (slip)
                quiet <= '0;
            else if (quiet != QUIET_CODE)
                quiet <= quiet + 1'b1;

            if (rise)
                since <= WINDOW_CODE;
            else if (slip)
                since <= 5'd1;
            else if (since != WINDOW_CODE)
                since <= since + 1'b1;
        end
    end

endmodule
