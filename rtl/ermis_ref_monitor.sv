// ==============================================================================
// ermis_ref_monitor.sv : reference loss detector on the divider clock
// ==============================================================================

`timescale 1ns / 1ps

module ermis_ref_monitor #(
    parameter int QUIET = 3
) (
    input  logic        ref_clk,
    input  logic        ref_rst_n,
    input  logic        watch,
    input  logic        div_clk,
    input  logic        div_rst_n,
    input  logic [7:0]  hold_limit,
    output logic        lost,
    output logic        lost_long
);

    localparam logic [1:0] QUIET_CODE = QUIET;

    logic [2:0]  ref_count;
    logic [2:0]  ref_count_next;
    logic [2:0]  ref_gray;
    logic        armed;

    logic [2:0]  gray_sync;
    logic [2:0]  gray_last;
    logic        moved;
    logic        watch_n;
    logic        primed;
    logic [1:0]  quiet;
    logic [15:0] gap;

    // ------------------------------------------------------------------------
    // Reference domain
    // ------------------------------------------------------------------------

    // A Gray count of reference edges, so that the divider domain samples
    // either the old or the new count and never a mixture.
    assign ref_count_next = ref_count + 1'b1;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            ref_count <= '0;
            ref_gray  <= '0;
        end else begin
            ref_count <= ref_count_next;
            ref_gray  <= ref_count_next ^ (ref_count_next >> 1);
        end
    end

    // armed follows watch (the reference domain's own PFD enable) one cycle
    // late. The detector is cleared a cycle after that domain has turned its
    // pumps off, so the gated pump enables never see both inputs move at once.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            armed <= 1'b0;
        else
            armed <= watch;
    end

    // ------------------------------------------------------------------------
    // Divider domain
    // ------------------------------------------------------------------------

    ermis_sync #(.WIDTH(3)) u_gray_sync (
        .clk   (div_clk),
        .rst_n (div_rst_n),
        .d     (ref_gray),
        .q     (gray_sync)
    );

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n)
            gray_last <= '0;
        else
            gray_last <= gray_sync;
    end

    assign moved = gray_sync != gray_last;

    // The clear is asserted at once, with div_clk stopped or not, and
    // released on the second divider edge after armed rises.
    ermis_reset_sync u_watch_reset (
        .clk        (div_clk),
        .rst_n      (armed),
        .rst_sync_n (watch_n)
    );

    // QUIET divider edges in a row without a new reference count mean a lost
    // reference. In lock the count moves on every edge but one at most, and on
    // a divider up to twice the reference's frequency on all but two. primed
    // waits one more edge after the clear, because the first comparison may
    // still hold a sample taken before the divider stopped.
    always_ff @(posedge div_clk or negedge watch_n) begin
        if (!watch_n) begin
            primed    <= 1'b0;
            quiet     <= '0;
            lost      <= 1'b0;
            gap       <= '0;
            lost_long <= 1'b0;
        end else begin
            primed <= 1'b1;

            if (!primed || moved)
                quiet <= '0;
            else if (quiet != QUIET_CODE)
                quiet <= quiet + 1'b1;

            if (primed && !moved && quiet == QUIET_CODE - 1'b1)
                lost <= 1'b1;

            // hold_limit is written on ref_clk, which is stopped while this
            // count runs, so it is static here.
            if (lost && gap != '1)
                gap <= gap + 1'b1;
            if (lost && gap >= {hold_limit, 8'h00})
                lost_long <= 1'b1;
        end
    end

endmodule
