// ==============================================================================
// ermis_ctrl.sv : ERMIS control logic top
// ==============================================================================

`timescale 1ns / 1ps

module ermis_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       standby,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    input  logic       div_clk,
    input  logic       slip,
    output logic [4:0] band,
    output logic [3:0] p,
    output logic       preset,
    output logic       hold,
    output logic       pfd_en,
    output logic       pump_en,
    output logic       coarse_en,
    output logic       gear,
    output logic       ring_en,
    output logic       div_rst,
    output logic       out_en,
    output logic       bias_en,
    output logic       lock,
    output logic       cal_fail,
    output logic       ref_lost
);

    localparam int COUNT_WIDTH = 10;

    logic                   ref_rst_n;
    logic                   div_rst_n;
    logic                   standby_sync;
    logic                   slip_sync;
    logic [COUNT_WIDTH-1:0] edges_gray;
    logic [COUNT_WIDTH-1:0] edges_gray_sync;

    logic [4:0]             ratio;
    logic                   ratio_write;
    logic                   run;
    logic                   force_band;
    logic [4:0]             forced_band;
    logic [7:0]             hold_limit;

    logic                   search_start;
    logic                   search_active;
    logic                   search_done;
    logic                   lock_enable;
    logic                   lock_rise;
    logic                   wake_fail_set;
    logic [3:0]             state_code;

    logic                   lock_ref;
    logic                   pfd_en_ref;
    logic                   pump_en_ref;
    logic                   coarse_en_ref;
    logic                   gear_ref;
    logic                   lost;
    logic                   lost_long;
    logic                   lost_sync;
    logic                   lost_long_sync;
    logic                   recovering;

    // ------------------------------------------------------------------------
    // Reset synchronisers
    // ------------------------------------------------------------------------

    // Reset is asserted at once in both domains and released on the second
    // edge of each clock. div_clk is stopped while the ring is off, so the
    // divider domain leaves reset on its second edge after the search starts
    // the ring. Register writes in the first two cycles after release are lost.
    //
    // A reset while the clock runs drops out_en and ring_en together. The
    // output gate is clocked by the ring, so it stays open: clk_out stops high
    // within a ring period and rests there, and when the search restarts the
    // ring it falls and gives one more whole pulse before the gate closes.
    // Standby and run disable close the gate on whole pulses first.

    ermis_reset_sync u_ref_reset (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .rst_sync_n (ref_rst_n)
    );

    ermis_reset_sync u_div_reset (
        .clk        (div_clk),
        .rst_n      (rst_n),
        .rst_sync_n (div_rst_n)
    );

    // ------------------------------------------------------------------------
    // Inputs into the reference domain
    // ------------------------------------------------------------------------

    ermis_sync #(.WIDTH(1)) u_standby_sync (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (standby),
        .q     (standby_sync)
    );

    ermis_sync #(.WIDTH(1)) u_slip_sync (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (slip),
        .q     (slip_sync)
    );

    ermis_edge_counter #(.WIDTH(COUNT_WIDTH)) u_edge_counter (
        .div_clk (div_clk),
        .rst_n   (div_rst_n),
        .gray    (edges_gray)
    );

    ermis_sync #(.WIDTH(COUNT_WIDTH)) u_edges_sync (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (edges_gray),
        .q     (edges_gray_sync)
    );

    // lost_long is read on the edge that takes the sequencer into LOST, two
    // edges after the reference returns, and it only changes during the loss.
    ermis_sync #(.WIDTH(2)) u_lost_sync (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     ({lost_long, lost}),
        .q     ({lost_long_sync, lost_sync})
    );

    // ------------------------------------------------------------------------
    // Reference loss
    // ------------------------------------------------------------------------

    // Every flop but the monitor's divider side is clocked by the reference
    // and freezes when it stops, so the monitor's flag acts on the outputs
    // directly. Each gated output is an AND of two flops that never move on
    // the same edge: the flag rises while the reference flops are frozen,
    // and is cleared a cycle after the sequencer has turned them off.

    ermis_ref_monitor u_ref_monitor (
        .ref_clk    (ref_clk),
        .ref_rst_n  (ref_rst_n),
        .watch      (pfd_en_ref),
        .div_clk    (div_clk),
        .div_rst_n  (div_rst_n),
        .hold_limit (hold_limit),
        .lost       (lost),
        .lost_long  (lost_long)
    );

    assign lock      = lock_ref && !lost;
    assign pfd_en    = pfd_en_ref && !lost;
    assign pump_en   = pump_en_ref && !lost;
    assign coarse_en = coarse_en_ref && !lost;
    assign gear      = gear_ref && !lost;
    assign ref_lost  = lost || recovering;

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    ermis_regs u_regs (
        .clk           (ref_clk),
        .rst_n         (ref_rst_n),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_we        (reg_we),
        .reg_rdata     (reg_rdata),
        .band          (band),
        .lock          (lock),
        .cal_fail      (cal_fail),
        .wake_fail_set (wake_fail_set),
        .ref_lost      (ref_lost),
        .lost_set      (lost_sync),
        .state         (state_code),
        .ratio         (ratio),
        .p             (p),
        .ratio_write   (ratio_write),
        .run           (run),
        .force_band    (force_band),
        .forced_band   (forced_band),
        .hold_limit    (hold_limit)
    );

    // ------------------------------------------------------------------------
    // Band search and lock detection
    // ------------------------------------------------------------------------

    ermis_band_search #(.WIDTH(COUNT_WIDTH)) u_band_search (
        .clk         (ref_clk),
        .rst_n       (ref_rst_n),
        .start       (search_start),
        .active      (search_active),
        .force_band  (force_band),
        .forced_band (forced_band),
        .edges_gray  (edges_gray_sync),
        .band        (band),
        .done        (search_done)
    );

    ermis_lock_detect u_lock_detect (
        .clk    (ref_clk),
        .rst_n  (ref_rst_n),
        .enable (lock_enable),
        .slip   (slip_sync),
        .lock   (lock_ref),
        .rise   (lock_rise)
    );

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    ermis_sequencer u_sequencer (
        .clk           (ref_clk),
        .rst_n         (ref_rst_n),
        .standby       (standby_sync),
        .run           (run),
        .force_band    (force_band),
        .ratio_write   (ratio_write),
        .ratio         (ratio),
        .hold_limit    (hold_limit),
        .search_done   (search_done),
        .lock          (lock_ref),
        .lock_rise     (lock_rise),
        .ref_lost      (lost_sync),
        .lost_long     (lost_long_sync),
        .search_start  (search_start),
        .search_active (search_active),
        .lock_enable   (lock_enable),
        .bias_en       (bias_en),
        .ring_en       (ring_en),
        .div_rst       (div_rst),
        .pfd_en        (pfd_en_ref),
        .pump_en       (pump_en_ref),
        .coarse_en     (coarse_en_ref),
        .gear          (gear_ref),
        .preset        (preset),
        .hold          (hold),
        .out_en        (out_en),
        .cal_fail      (cal_fail),
        .wake_fail_set (wake_fail_set),
        .recovering    (recovering),
        .state_code    (state_code)
    );

endmodule
