// ==============================================================================
// glitch_standby_tb.sv : ring_en and out_en edges through standby
// ==============================================================================

`timescale 1ns / 1ps

module glitch_standby_tb;

    localparam int LOCK_LIMIT    = 3000;
    localparam int ENTRY_LIMIT   = 5000;
    localparam int WAKE_LIMIT    = 1000;
    localparam int REQUEST_AFTER = 100;
    localparam int STANDBY       = 64;
    localparam int TAIL          = 8;

    logic       ref_clk   = 1'b0;
    logic       div_clk   = 1'b0;
    logic       rst_n     = 1'b0;
    logic       standby   = 1'b0;
    logic [2:0] reg_addr  = 3'd4;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we    = 1'b0;
    logic       slip      = 1'b0;

    logic [7:0] reg_rdata;
    logic [4:0] band;
    logic [3:0] p;
    logic       preset, hold, pfd_en, pump_en, coarse_en, gear, ring_en, div_rst;
    logic       out_en, bias_en, lock, cal_fail, ref_lost;

    ermis_ctrl dut (.*);

    // 250 MHz reference, and a divider at the same rate while the ring runs
    always #2 ref_clk = ~ref_clk;

    initial begin
        #1.3;
        forever #2 div_clk = (ring_en && !div_rst) ? ~div_clk : 1'b0;
    end

    // Cycle k is the k-th rising reference edge after the release of rst_n, and
    // an edge of a control is reported with the cycle that launched it.
    int cycle = 0;
    always @(posedge ref_clk)
        if (rst_n)
            cycle <= cycle + 1;

    logic ring_seen = 1'b0;
    logic out_seen  = 1'b0;
    logic lock_seen = 1'b0;

    always @(negedge ref_clk) begin
        if (ring_en !== ring_seen)
            $display("edge ring_en %0d %0d", ring_en, cycle);
        if (out_en !== out_seen)
            $display("edge out_en %0d %0d", out_en, cycle);
        if (lock !== lock_seen)
            $display("edge lock %0d %0d", lock, cycle);
        ring_seen = ring_en;
        out_seen  = out_en;
        lock_seen = lock;
    end

    task automatic wait_for(input string what, input logic level, input int limit);
        int count;
        count = 0;
        while (count < limit) begin
            @(negedge ref_clk);
            if ((what == "lock" && lock === level) || (what == "ring_en" && ring_en === level) ||
                (what == "out_en" && out_en === level))
                return;
            count++;
        end
        $display("timeout %s %0d after %0d cycles", what, level, limit);
        $finish;
    endtask

    // ------------------------------------------------------------------------
    // Cold start, lock, standby entry and a valid wake
    // ------------------------------------------------------------------------

    initial begin
        repeat (5) @(posedge ref_clk);
        #0.7 rst_n = 1'b1;

        wait_for("lock", 1'b1, LOCK_LIMIT);
        repeat (REQUEST_AFTER) @(posedge ref_clk);

        // the logic holds the request until its entry wait after lock has passed
        #0.7 standby = 1'b1;
        wait_for("ring_en", 1'b0, ENTRY_LIMIT);
        repeat (STANDBY) @(posedge ref_clk);
        #0.7 standby = 1'b0;

        wait_for("out_en", 1'b1, WAKE_LIMIT);
        repeat (TAIL) @(posedge ref_clk);
        $display("done %0d", cycle);
        $finish;
    end

endmodule
