// ==============================================================================
// ermis_sequencer.sv : start-up, pull-in and standby sequencer
// ==============================================================================

`timescale 1ns / 1ps

module ermis_sequencer (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       standby,
    input  logic       run,
    input  logic       force_band,
    input  logic       ratio_write,
    input  logic [4:0] ratio,
    input  logic [7:0] hold_limit,

    input  logic       search_done,
    input  logic       lock,
    input  logic       lock_rise,
    input  logic       ref_lost,
    input  logic       lost_long,

    output logic       search_start,
    output logic       search_active,
    output logic       lock_enable,

    output logic       bias_en,
    output logic       ring_en,
    output logic       div_rst,
    output logic       pfd_en,
    output logic       pump_en,
    output logic       coarse_en,
    output logic       gear,
    output logic       preset,
    output logic       hold,
    output logic       out_en,

    output logic       cal_fail,
    output logic       wake_fail_set,
    output logic       recovering,
    output logic [3:0] state_code
);

    // ------------------------------------------------------------------------
    // States and step lengths, in reference cycles
    // ------------------------------------------------------------------------

    typedef enum logic [3:0] {
        PARKED = 4'd0,
        BIAS   = 4'd1,
        SEARCH = 4'd2,
        ALIGN  = 4'd3,
        TRACK  = 4'd4,
        ENTRY  = 4'd5,
        WAKE   = 4'd6,
        LOST   = 4'd7
    } state_t;

    localparam logic [6:0]  BIAS_CYCLES   = 7'd50;
    localparam logic [6:0]  ALIGN_CYCLES  = 7'd10;
    localparam logic [6:0]  PUMPS_OFF     = 7'd2;
    localparam logic [6:0]  RING_OFF      = 7'd3;
    localparam logic [6:0]  PARK          = 7'd4;
    // The ring restarts one cycle after the bias, and the divider, PFD and pumps
    // follow 10 cycles later so that the ring has settled before they act.
    localparam logic [6:0]  RING_ON       = 7'd1;
    localparam logic [6:0]  RELEASE       = 7'd11;
    // After a lost reference returns, the pumps stop on the first cycle of LOST
    // and the divider is held from the second. The release comes once the
    // monitor's flag has cleared through its synchroniser, on the fourth
    // cycle at the earliest.
    localparam logic [6:0]  LOST_RELEASE  = 7'd4;
    localparam logic [9:0]  PULL_IN_LIMIT = 10'd1000;
    localparam logic [9:0]  RELOCK_LIMIT  = 10'd500;
    localparam logic [12:0] ENTRY_WAIT    = 13'd4096;
    // The slip flag of the cycle in which pfd_en rises reaches the lock
    // detector through its synchroniser on the third edge after it.
    localparam logic [1:0]  SLIP_DELAY    = 2'd2;

    state_t      state;
    state_t      state_next;
    logic [6:0]  step;
    logic [6:0]  step_next;
    logic [9:0]  timer;
    logic [12:0] settle;
    logic [16:0] standby_cycles;
    logic        locked_at_entry;
    logic [4:0]  lock_ratio;
    logic        after_wake;
    logic        lock_seen;
    logic [1:0]  tracked;
    logic        loss_valid;

    logic        stop;
    logic        restart;
    logic        wake_restart;
    logic        settled;
    logic        enter;
    logic        begin_search;
    logic        wake_valid;
    logic        timeout;

    assign state_code    = state;
    assign search_active = state == SEARCH;
    assign lock_enable   = state == TRACK && state_next == TRACK && tracked == SLIP_DELAY;

    // ------------------------------------------------------------------------
    // Requests
    // ------------------------------------------------------------------------

    assign stop    = standby || !run;
    assign restart = ratio_write && (state == SEARCH || state == ALIGN || state == TRACK ||
                                     state == LOST);
    assign settled = settle == ENTRY_WAIT - 1'b1;

    // A ratio written during the wake, or on the edge that began it, makes the
    // wake invalid, so the bias step is finished and the band search runs.
    assign wake_restart = state == WAKE && (ratio_write || ratio != lock_ratio);

    // A locked loop holds the request until coarse centring has had its time.
    // Anything else enters at once, because its wake will search anyway.
    assign enter = stop && state != ENTRY && state != PARKED &&
                   !(state == TRACK && lock && !settled && run);

    // standby_cycles starts one cycle after entry, so a request held for exactly
    // HOLD x 256 cycles is still valid.
    assign wake_valid = locked_at_entry && ratio == lock_ratio &&
                        standby_cycles < {hold_limit, 8'h00};

    assign timeout = state == TRACK && !lock_seen && !lock_rise &&
                     timer == (after_wake ? RELOCK_LIMIT : PULL_IN_LIMIT) - 1'b1;

    assign wake_fail_set = timeout && after_wake;

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------

    always_comb begin
        state_next   = state;
        step_next    = step + 1'b1;
        begin_search = 1'b0;

        case (state)
            PARKED: begin
                step_next = '0;
                if (!stop && wake_valid)
                    state_next = WAKE;
                else if (!stop)
                    state_next = BIAS;
            end
            BIAS:
                if (step == BIAS_CYCLES - 1'b1)
                    begin_search = 1'b1;
            SEARCH: begin
                step_next = '0;
                if (search_done)
                    state_next = ALIGN;
            end
            ALIGN:
                if (step == ALIGN_CYCLES - 1'b1) begin
                    state_next = TRACK;
                    step_next  = '0;
                end
            TRACK: begin
                step_next = '0;
                if (ref_lost)
                    state_next = LOST;
            end
            ENTRY:
                if (step == PARK - 1'b1) begin
                    state_next = PARKED;
                    step_next  = '0;
                end
            WAKE:
                if (step == RELEASE - 1'b1) begin
                    state_next = TRACK;
                    step_next  = '0;
                end
            // A loss met in lock, and shorter than HOLD allows, keeps its band
            // and pulls in again from the held codes. Any other runs the search.
            LOST:
                if (step == LOST_RELEASE - 1'b1) begin
                    step_next = step;
                    if (!ref_lost && loss_valid) begin
                        state_next = TRACK;
                        step_next  = '0;
                    end else if (!ref_lost) begin
                        begin_search = 1'b1;
                    end
                end
            default: begin
                state_next = PARKED;
                step_next  = '0;
            end
        endcase

        if (restart)
            begin_search = 1'b1;

        if (wake_restart) begin
            state_next = BIAS;
            step_next  = step + 1'b1;
        end

        // a forced band skips the search
        if (begin_search) begin
            step_next = '0;
            if (force_band)
                state_next = ALIGN;
            else
                state_next = SEARCH;
        end

        if (enter) begin
            state_next = ENTRY;
            step_next  = '0;
        end
    end

    assign search_start = begin_search && !enter;

    // ------------------------------------------------------------------------
    // State, timers and flags
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= PARKED;
            step            <= '0;
            timer           <= '0;
            settle          <= '0;
            standby_cycles  <= '0;
            locked_at_entry <= 1'b0;
            lock_ratio      <= '0;
            after_wake      <= 1'b0;
            loss_valid      <= 1'b0;
            lock_seen       <= 1'b0;
            tracked         <= '0;
            cal_fail        <= 1'b0;
        end else begin
            state <= state_next;
            step  <= step_next;

            // pull-in and relock timer
            if ((state == ALIGN && state_next == TRACK) || (state == PARKED && state_next == WAKE) ||
                (state == LOST && state_next == TRACK))
                timer <= '0;
            else if (timer != '1)
                timer <= timer + 1'b1;

            if (state_next == TRACK && state != TRACK) begin
                lock_seen  <= 1'b0;
                after_wake <= state == WAKE || state == LOST;
                tracked    <= '0;
            end else if (state == TRACK && tracked != SLIP_DELAY) begin
                tracked <= tracked + 1'b1;
            end

            // entry wait restarts at every rise of lock
            if (lock_rise) begin
                lock_seen  <= 1'b1;
                lock_ratio <= ratio;
                settle     <= '0;
            end else if (state == TRACK && !settled) begin
                settle <= settle + 1'b1;
            end

            if (search_start || (ratio_write && state != ENTRY && state != PARKED))
                cal_fail <= 1'b0;
            else if (timeout && !after_wake)
                cal_fail <= 1'b1;

            // lock and the loss's length on the edge that enters LOST
            if (state_next == LOST && state != LOST)
                loss_valid <= lock && !lost_long;

            // standby length and the validity of its wake
            if (enter) begin
                standby_cycles  <= '0;
                locked_at_entry <= state == TRACK && lock && run;
            end else if ((state == ENTRY || state == PARKED) && standby_cycles != '1) begin
                standby_cycles <= standby_cycles + 1'b1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Analog controls
    // ------------------------------------------------------------------------

    // Every control is a flop loaded from the next state, so none can glitch.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_en   <= 1'b0;
            ring_en   <= 1'b0;
            div_rst   <= 1'b1;
            pfd_en    <= 1'b0;
            pump_en   <= 1'b0;
            coarse_en <= 1'b0;
            gear      <= 1'b0;
            preset    <= 1'b0;
            hold      <= 1'b1;
            out_en    <= 1'b0;
            recovering <= 1'b0;
        end else begin
            case (state_next)
                PARKED: begin
                    bias_en   <= 1'b0;
                    ring_en   <= 1'b0;
                    div_rst   <= 1'b1;
                    pfd_en    <= 1'b0;
                    pump_en   <= 1'b0;
                    coarse_en <= 1'b0;
                    gear      <= 1'b0;
                    preset    <= 1'b0;
                    hold      <= 1'b1;
                end
                BIAS: begin
                    bias_en   <= 1'b1;
                    ring_en   <= 1'b0;
                    div_rst   <= 1'b1;
                    pfd_en    <= 1'b0;
                    pump_en   <= 1'b0;
                    coarse_en <= 1'b0;
                    gear      <= 1'b0;
                    preset    <= 1'b1;
                    hold      <= 1'b0;
                end
                SEARCH, ALIGN: begin
                    bias_en   <= 1'b1;
                    ring_en   <= 1'b1;
                    div_rst   <= state_next == ALIGN;
                    pfd_en    <= 1'b0;
                    pump_en   <= 1'b0;
                    coarse_en <= 1'b0;
                    gear      <= 1'b0;
                    preset    <= 1'b1;
                    hold      <= 1'b0;
                end
                TRACK: begin
                    bias_en   <= 1'b1;
                    ring_en   <= 1'b1;
                    div_rst   <= 1'b0;
                    pfd_en    <= 1'b1;
                    pump_en   <= 1'b1;
                    coarse_en <= 1'b1;
                    preset    <= 1'b0;
                    hold      <= 1'b0;

                    // High gear from the opening of the presets to the first lock,
                    // and again after a lost reference, whose detection has let
                    // the coarse node fall by several millivolts.
                    if (lock_rise)
                        gear <= 1'b0;
                    else if (state == ALIGN || state == LOST)
                        gear <= 1'b1;
                end
                ENTRY: begin
                    if (step_next == PUMPS_OFF) begin
                        pfd_en    <= 1'b0;
                        pump_en   <= 1'b0;
                        coarse_en <= 1'b0;
                        gear      <= 1'b0;
                        preset    <= 1'b0;
                        hold      <= 1'b1;
                    end
                    if (step_next == RING_OFF) begin
                        div_rst <= 1'b1;
                        ring_en <= 1'b0;
                    end
                end
                WAKE: begin
                    bias_en <= 1'b1;
                    if (step_next == RING_ON)
                        ring_en <= 1'b1;
                end
                LOST: begin
                    pfd_en    <= 1'b0;
                    pump_en   <= 1'b0;
                    coarse_en <= 1'b0;
                    gear      <= 1'b0;
                    if (step_next != '0)
                        div_rst <= 1'b1;
                end
                default: ;
            endcase

            // The gate opens with the first lock and stays open through a loss
            // of lock or of the reference, because the ring keeps running.
            if (state_next != TRACK && state_next != LOST)
                out_en <= 1'b0;
            else if (lock_rise)
                out_en <= 1'b1;

            recovering <= state_next == LOST;
        end
    end

endmodule
