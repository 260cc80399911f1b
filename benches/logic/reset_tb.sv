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
    logic       preset, hold, pfd_en, pump_en, coarse_en, gear, ring_en, div_rst;
    logic       out_en, bias_en, lock, cal_fail, ref_lost;

    ermis_ctrl dut (.*);

    // every output bit, and one flag a bit once it has been seen unknown
    localparam int BITS = 30;
    logic [BITS-1:0] outputs;
    logic [BITS-1:0] unknown = '0;

    assign outputs = {ref_lost, gear, reg_rdata, band, p, preset, hold, pfd_en, pump_en,
                      coarse_en, ring_en, div_rst, out_en, bias_en, lock, cal_fail};

    // 250 MHz reference, and a divider near 7 GHz / 28 once the ring runs
    always #2 ref_clk = ~ref_clk;
    always #2.1 div_clk = ring_en ? ~div_clk : 1'b0;

    int reset_errors = 0;

    task automatic sample();
        for (int i = 0; i < BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
    endtask

    task automatic run(input int cycles);
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(negedge ref_clk);
            reg_addr = 3'(cycle % 8);
            #0.5 sample();
        end
    endtask

    // ------------------------------------------------------------------------
    // Reset while running, released at an offset from a rising edge
    // ------------------------------------------------------------------------

    // The release takes effect through two flip-flops, so bias_en must rise on
    // the third rising edge after it. An edge at the release itself may count
    // as before it or after it.
    task automatic reset_and_release(input realtime offset, input string label);
        realtime released;
        int      risen;

        @(negedge ref_clk);
        #0.7 rst_n = 1'b0;
        #0.01 sample();
        if (out_en !== 1'b0 || ring_en !== 1'b0 || bias_en !== 1'b0 || gear !== 1'b0 ||
            div_rst !== 1'b1 || hold !== 1'b1 || ref_lost !== 1'b0) begin
            $display("%s: controls not at their reset levels at once", label);
            reset_errors++;
        end
        repeat (3) @(negedge ref_clk) sample();

        @(posedge ref_clk);
        #(4.0 + offset);
        released = $realtime;
        rst_n = 1'b1;

        risen = -1;
        for (int cycle = 0; cycle < 8; cycle++) begin
            @(posedge ref_clk);
            #0.01 sample();
            if (risen < 0 && bias_en === 1'b1)
                risen = $rtoi(($realtime - 0.01 - released) / 4.0 + 0.999);
        end
        if (offset == 0.0 ? !(risen == 2 || risen == 3) : risen != 3) begin
            $display("%s: bias_en rose on edge %0d after the release", label, risen);
            reset_errors++;
        end
        run(400);
    endtask

    // ------------------------------------------------------------------------
    // Reset held, then start-up with every register read
    // ------------------------------------------------------------------------

    // rst_n starts unknown and falls after time 0, so that every flop sees the
    // edge of its asynchronous reset.
    initial begin
        #0.1 rst_n = 1'b0;
        #1 sample();
        repeat (5) @(negedge ref_clk) sample();
        rst_n = 1'b1;
        run(600);

        reset_and_release(-0.01, "release 10 ps before an edge");
        reset_and_release(0.01, "release 10 ps after an edge");
        reset_and_release(0.0, "release on an edge");

        for (int i = 0; i < BITS; i++)
            if (unknown[i])
                $display("unknown output bit %0d", i);
        $display("reset_errors = %0d", reset_errors);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
