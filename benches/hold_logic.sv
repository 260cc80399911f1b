// ==============================================================================
// hold_logic.sv : hold bench harness, logic from lock through standby
// ==============================================================================

`timescale 1ns / 1fs

module hold_logic #(
    parameter int  BAND         = 16,
    parameter int  RATIO        = 28,
    parameter real REF_PERIOD   = 4.0,
    parameter real REF_START    = 0.5,
    parameter int  ALIGN_EDGE   = 3,
    parameter int  LOCK_CYCLES  = 2,
    parameter int  HOLD_CYCLES  = 2503,
    parameter int  REF_HANDOFF  = 6
) (
    input  logic [2:0]  inputs,
    output logic [31:0] outputs
);

    // The harness takes ermis_ctrl to lock on its own fast clock, with a forced
    // band, while the analog top runs its ring and divider with the PFD and pumps
    // off. The entry count is then loaded as served, because 4096 fast cycles
    // cost the transient a time point each. The harness drives the reference,
    // places its phase on the divider, hands ref_clk, div_clk and slip over to
    // the analog top with the logic in lock, requests standby after LOCK_CYCLES
    // reference edges and drops the request HOLD_CYCLES edges later. Entry and
    // wake are the logic's own.

    // inputs
    // [0]     buffered reference from the analog top
    // [1]     divider output
    // [2]     slip

    // outputs
    // [0]     standby request, in place of a STATUS bit that the bench does not read
    // [28:1]  ermis_ctrl_cosim outputs, at their locked levels with the PFD
    //         and pumps off until the hand-over
    // [29]    hand-over done
    // [30]    the sequencer's wake_valid, sampled as the request drops
    // [31]    reference, to the bench's 50 ohm source

    localparam real HALF = 1e-5;

    localparam logic [2:0] ADDR_RATIO  = 3'd0;
    localparam logic [2:0] ADDR_CTRL   = 3'd1;
    localparam logic [2:0] ADDR_BAND   = 3'd2;
    localparam logic [2:0] ADDR_STATUS = 3'd4;
    localparam int         ENTRY_WAIT  = 4096;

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
    logic [28:0] locked;
    logic        reference;
    logic        aligned;
    logic        handoff;

    real         lead;
    real         div_last;
    real         div_period;
    real         target;
    int          div_count;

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

    // Locked levels with the PFD and pumps off: bias, ring and output gate on,
    // divider running, p at RATIO and the band forced.
    assign locked = {4'b0000, 1'b1, 1'b1, 1'b0, 1'b1, 5'b00000,
                     4'(RATIO - 16), BAND[4:0], 8'h00};

    assign outputs[0]    = standby;
    assign outputs[28:1] = handed ? ctrl_out[28:1] : locked[28:1];
    assign outputs[29]   = handed;
    assign outputs[30]   = valid;
    assign outputs[31]   = reference;

    // ------------------------------------------------------------------------
    // Reference and divider edges
    // ------------------------------------------------------------------------

    // One pulse at REF_START, then low until target, the aligned rise, and a
    // rise every REF_PERIOD from there until the bench's smooth source has taken
    // the reference over, REF_HANDOFF edges into the request.
    initial begin
        reference = 1'b0;
        #(REF_START) reference = 1'b1;
        #(REF_PERIOD / 2) reference = 1'b0;
        wait (aligned);
        #(target - $realtime);
        while (!handoff) begin
            reference = 1'b1;
            #(REF_PERIOD / 2) reference = 1'b0;
            #(REF_PERIOD / 2);
        end
    end

    // lead runs from the harness's own rise to the buffered edge that it sees.
    initial begin
        lead = -1.0;
        @(posedge reference);
        @(posedge inputs[0]);
        lead = $realtime - REF_START;
    end

    initial begin
        div_count = 0;
        div_last  = 0.0;
        forever begin
            @(posedge inputs[1]);
            div_count++;
            div_period = $realtime - div_last;
            div_last   = $realtime;
        end
    end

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
        aligned   = 1'b0;
        handoff   = 1'b0;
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

        if (RATIO != 28)
            write(ADDR_RATIO, 8'(RATIO));
        write(ADDR_BAND, 8'(BAND));
        write(ADDR_CTRL, 8'h03);

        // lock, then the entry count loaded as served
        while (!ctrl_out[26])
            tick(1);
        #HALF u_cosim.u_ctrl.u_sequencer.settle = 13'(ENTRY_WAIT - 1);
        tick(2);

        // The aligned rise puts a buffered edge on the divider's edge ALIGN_EDGE,
        // one divider period after the edge before it.
        wait (div_count == ALIGN_EDGE - 1 && lead >= 0.0);
        target = div_last + div_period - lead;
        while (target < REF_START + REF_PERIOD)
            target = target + div_period;
        aligned = 1'b1;

        // The hand-over comes a quarter period before the aligned edge, with the
        // reference low, so that the switch of ref_clk makes no edge.
        #(target + lead - REF_PERIOD / 4 - $realtime);
        wait (!inputs[0]);
        handed = 1'b1;
        $display("hold_logic: handed over at %0.3f ps, lead %0.3f ps, aligned rise at %0.3f ps",
                 $realtime * 1e3, lead * 1e3, target * 1e3);

        repeat (LOCK_CYCLES) @(posedge inputs[0]);
        standby = 1'b1;
        repeat (REF_HANDOFF) @(posedge inputs[0]);
        handoff = 1'b1;
        repeat (HOLD_CYCLES - REF_HANDOFF) @(posedge inputs[0]);
        valid   = u_cosim.u_ctrl.u_sequencer.wake_valid;
        standby = 1'b0;
        $display("hold_logic: request dropped at %0.3f ps, wake_valid %0b",
                 $realtime * 1e3, valid);
    end

endmodule
