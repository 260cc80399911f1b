// ==============================================================================
// loop_logic.sv : loop bench harness around the d_cosim wrapper
// ==============================================================================

`timescale 1ns / 1ps

module loop_logic #(
    parameter int BAND        = 16,
    parameter int RATIO       = 28,
    parameter int HANDOVER_PS = 2500
) (
    input  logic [2:0]  inputs,
    output logic [16:0] outputs
);

    // inputs
    // [0]     ref_clk from the reference buffer
    // [1]     div_clk from the divider
    // [2]     slip from the PFD

    // outputs
    // [4:0]   band
    // [8:5]   p
    // [9]     div_rst
    // [10]    pfd_en
    // [11]    pump_en
    // [12]    coarse_en
    // [13]    hold
    // [14]    gear
    // [15]    lock
    // [16]    handed, high once ref_clk comes from the analog

    localparam logic [3:0] ALIGN        = 4'd3;
    localparam logic [6:0] ALIGN_LAST   = 7'd9;
    localparam int         FAST_LIMIT   = 200;
    localparam real        FAST_HALF_NS = 0.001;

    logic        fast_clk  = 1'b0;
    logic        handed    = 1'b0;
    logic        rst_n     = 1'b0;
    logic        reg_we    = 1'b0;
    logic [2:0]  reg_addr  = 3'd0;
    logic [7:0]  reg_wdata = 8'd0;
    logic [16:0] ctrl_in;
    logic [28:0] ctrl_out;
    logic        ready;
    int          cycles;

    assign ctrl_in = {inputs[2], inputs[1], reg_we, reg_wdata, reg_addr, 1'b0, rst_n,
                      handed ? inputs[0] : fast_clk};

    ermis_ctrl_cosim u_cosim (
        .inputs  (ctrl_in),
        .outputs (ctrl_out)
    );

    assign ready = u_cosim.u_ctrl.u_sequencer.state == ALIGN &&
                   u_cosim.u_ctrl.u_sequencer.step == ALIGN_LAST;

    assign outputs = {handed, ctrl_out[26], ctrl_out[28], ctrl_out[18], ctrl_out[21],
                      ctrl_out[20], ctrl_out[19], ctrl_out[23], ctrl_out[16:13],
                      ctrl_out[12:8]};

    // ------------------------------------------------------------------------
    // Fast start
    // ------------------------------------------------------------------------

    // The harness clocks the logic at 500 GHz in the first picoseconds, while
    // the supply ramps and before the ring starts. It releases reset, writes
    // RATIO, CTRL (run and forced band) and BAND, and runs the bias step and
    // the align step up to its last cycle. At HANDOVER_PS, while the reference
    // is low, it hands ref_clk over to the reference buffer, so the next
    // reference edge takes the logic into pull-in as in its own sequence. That
    // edge releases the divider and enables the PFD and pumps, and the first
    // compared pair is the next reference edge and the divider's first count.

    task automatic tick;
        #(FAST_HALF_NS) fast_clk = 1'b1;
        #(FAST_HALF_NS) fast_clk = 1'b0;
    endtask

    task automatic write(input logic [2:0] addr, input logic [7:0] data);
        reg_addr  = addr;
        reg_wdata = data;
        reg_we    = 1'b1;
        tick();
        reg_we    = 1'b0;
    endtask

    initial begin
        repeat (2) tick();
        rst_n = 1'b1;
        repeat (3) tick();

        write(3'd0, 8'(RATIO));
        write(3'd1, 8'b0000_0011);
        write(3'd2, 8'(BAND));

        // A harness that never reaches the align step keeps ref_clk, so lock
        // never rises and the bench fails.
        for (cycles = 0; cycles < FAST_LIMIT && !ready; cycles++)
            tick();
        if (ready && $realtime < HANDOVER_PS / 1000.0) begin
            #(HANDOVER_PS / 1000.0 - $realtime);
            if (inputs[0] === 1'b0)
                handed = 1'b1;
        end
    end

endmodule
