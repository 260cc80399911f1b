// ==============================================================================
// parked_logic.sv : hold bench harness, logic parked in a valid standby
// ==============================================================================

`timescale 1ns / 1fs

module parked_logic #(
    parameter int BAND = 16
) (
    input  logic [2:0]  inputs,
    output logic [30:0] outputs
);

    // The harness takes ermis_ctrl from reset to a valid standby on its own fast
    // clock, in about 90 ps of simulated time, while it holds every analog
    // control at its standby level. The steps are a forced band at the band that
    // the bench chose (CTRL bit 1, so the search is skipped), the pull-in with
    // slip low, lock, a standby request held through the 4096-cycle entry wait,
    // and entry. RATIO keeps its reset value of 28. Once the logic is parked the
    // fast clock stops low, ref_clk, div_clk and slip come from the analog top,
    // the controls pass through, and the request drops, so the logic wakes on
    // the buffered reference alone.

    // inputs
    // [0]     ref_clk from the analog top
    // [1]     div_clk from the analog top
    // [2]     slip

    // outputs
    // [28:0]  ermis_ctrl_cosim outputs, the analog controls at standby level
    //         until the hand-over
    // [29]    hand-over done
    // [30]    the sequencer's wake_valid, sampled at the hand-over

    // half period of the fast clock, 10 fs
    localparam real HALF = 1e-5;

    localparam logic [2:0] ADDR_CTRL   = 3'd1;
    localparam logic [2:0] ADDR_BAND   = 3'd2;
    localparam logic [2:0] ADDR_STATUS = 3'd4;
    localparam logic [3:0] PARKED      = 4'd0;

    logic        fast;
    logic        handed;
    logic        valid;
    logic        rst_n;
    logic        standby;
    logic [2:0]  reg_addr;
    logic [7:0]  reg_wdata;
    logic        reg_we;
    logic [16:0] ctrl_in;
    logic [28:0] ctrl_out;
    logic [28:0] parked;

    // ------------------------------------------------------------------------
    // Logic under test, through the product's d_cosim wrapper
    // ------------------------------------------------------------------------

    assign ctrl_in = {handed ? inputs[2] : 1'b0,
                      handed ? inputs[1] : fast,
                      reg_we, reg_wdata, reg_addr, standby, rst_n,
                      handed ? inputs[0] : fast};

    ermis_ctrl_cosim u_cosim (
        .inputs  (ctrl_in),
        .outputs (ctrl_out)
    );

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    // Standby levels of the parked sequencer: div_rst and hold high, p at
    // N = 28, the band forced and every other control low.
    assign parked = {5'b00000, 1'b1, 4'b0000, 1'b1, 1'b0, 4'd12, BAND[4:0], 8'h00};

    assign outputs[28:0] = handed ? ctrl_out : parked;
    assign outputs[29]   = handed;
    assign outputs[30]   = valid;

    // ------------------------------------------------------------------------
    // Fast start
    // ------------------------------------------------------------------------

    task automatic tick(input int cycles);
        repeat (cycles) begin
            #HALF fast = 1'b1;
            #HALF fast = 1'b0;
        end
    endtask

    task automatic write(input logic [2:0] addr, input logic [7:0] data);
        reg_addr  = addr;
        reg_wdata = data;
        reg_we    = 1'b1;
        tick(1);
        reg_we    = 1'b0;
        reg_addr  = ADDR_STATUS;
    endtask

    initial begin
        fast      = 1'b0;
        handed    = 1'b0;
        valid     = 1'b0;
        rst_n     = 1'b1;
        standby   = 1'b0;
        reg_addr  = ADDR_STATUS;
        reg_wdata = '0;
        reg_we    = 1'b0;

        #HALF rst_n = 1'b0;
        tick(2);
        rst_n = 1'b1;
        tick(3);

        write(ADDR_BAND, 8'(BAND));
        write(ADDR_CTRL, 8'h03);

        // lock, then the request, which waits out the entry count
        while (!ctrl_out[26])
            tick(1);
        standby = 1'b1;
        while (ctrl_out[7:4] != PARKED || ctrl_out[25] || ctrl_out[22])
            tick(1);
        tick(4);

        // The request drops at the hand-over, so its synchroniser and the wake
        // run on the analog reference. The hand-over waits for a low reference,
        // so that the switch of ref_clk makes no edge.
        wait (!inputs[0]);
        #HALF;
        valid   = u_cosim.u_ctrl.u_sequencer.wake_valid;
        handed  = 1'b1;
        standby = 1'b0;
        $display("parked_logic: handed over at %0.3f ps, wake_valid %0b", $realtime * 1e3, valid);
    end

endmodule
