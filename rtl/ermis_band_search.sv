// ==============================================================================
// ermis_band_search.sv : binary band search on divider edge counts
// ==============================================================================

`timescale 1ns / 1ps

module ermis_band_search #(
    parameter int WIDTH  = 10,
    parameter int WAIT   = 10,
    parameter int WINDOW = 64
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             active,
    input  logic             force_band,
    input  logic [4:0]       forced_band,
    input  logic [WIDTH-1:0] edges_gray,
    output logic [4:0]       band,
    output logic             done
);

    // ------------------------------------------------------------------------
    // Edge count in binary
    // ------------------------------------------------------------------------

    logic [WIDTH-1:0] edges;

    function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] gray);
        for (int i = 0; i < WIDTH; i++)
            gray_to_binary[i] = ^(gray >> i);
    endfunction

    assign edges = gray_to_binary(edges_gray);

    // ------------------------------------------------------------------------
    // Successive approximation, MSB first
    // ------------------------------------------------------------------------

    logic [2:0]       bit_index;
    logic [6:0]       cycle;
    logic [WIDTH-1:0] first;
    logic [WIDTH-1:0] count;

    assign count = edges - first;

    // A higher code is a slower band, so a bit stays set while the ring still
    // gives at least WINDOW divider edges with it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band      <= 5'b10000;
            bit_index <= 3'd4;
            cycle     <= '0;
            first     <= '0;
            done      <= 1'b0;
        end else if (start) begin
            band      <= force_band ? forced_band : 5'b10000;
            bit_index <= 3'd4;
            cycle     <= '0;
            done      <= 1'b0;
        end else if (active && !done) begin
            cycle <= cycle + 1'b1;

            if (cycle == WAIT - 1)
                first <= edges;

            if (cycle == WAIT + WINDOW - 1) begin
                cycle <= '0;
                if (count < WINDOW)
                    band[bit_index] <= 1'b0;
                if (bit_index == 3'd0) begin
                    done <= 1'b1;
                end else begin
                    bit_index              <= bit_index - 1'b1;
                    band[bit_index - 1'b1] <= 1'b1;
                end
            end
        end
    end

endmodule
