// ==============================================================================
// reset_tb.sv : unknown outputs of ermis_ctrl during and after reset
// ==============================================================================

module reset_tb;

    logic       ref_clk   = 1'b0;
    logic       div_clk   = 1'b0;
    logic       rst_n;
    logic       standby   = 1'b0;
    logic [2:0] reg_addr  = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we    = 1'b0;
    logic       slip      = 1'b0;

    logic [7:0] reg_rdata;
    logic [4:0] band;
    logic [3:0] p;
    logic       preset, hold, pfd_en, pump_en, coarse_en, ring_en, div_rst;
    logic       out_en, bias_en, lock, cal_fail;

    ermis_ctrl dut (.*);

    // every output bit, and one flag a bit once it has been seen unknown
    localparam int BITS = 28;
    logic [BITS-1:0] outputs;
    logic [BITS-1:0] unknown = '0;

    assign outputs = {reg_rdata, band, p, preset, hold, pfd_en, pump_en, coarse_en,
                      ring_en, div_rst, out_en, bias_en, lock, cal_fail};

    // 250 MHz reference, and a divider near 7 GHz / 28 once the ring runs
    always #2 ref_clk = ~ref_clk;
    always #2.1 div_clk = ring_en ? ~div_clk : 1'b0;

    task automatic sample();
        for (int i = 0; i < BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Reset held, then 600 cycles of start-up with every register read
    // ------------------------------------------------------------------------

    // rst_n starts unknown and falls after time 0, so that every flop sees the
    // edge of its asynchronous reset.
    initial begin
        #0.1 rst_n = 1'b0;
        #1 sample();
        repeat (5) @(negedge ref_clk) sample();
        rst_n = 1'b1;

        for (int cycle = 0; cycle < 600; cycle++) begin
            @(negedge ref_clk);
            reg_addr = 3'(cycle % 8);
            #0.5 sample();
        end

        for (int i = 0; i < BITS; i++)
            if (unknown[i])
                $display("unknown output bit %0d", i);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
