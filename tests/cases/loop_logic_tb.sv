// ==============================================================================
// loop_logic_tb.sv : loop harness entering pull-in on a reference edge
// ==============================================================================

`timescale 1ns / 1ps

module loop_logic_tb #(
    parameter int FIRST_REF_PS = 3000
);

    logic        ref_clk = 1'b0;
    logic [16:0] outputs;
    realtime     handed_at  = -1.0;
    realtime     enabled_at = -1.0;
    realtime     released_at = -1.0;
    realtime     pumps_at   = -1.0;

    loop_logic #(.BAND(5), .RATIO(28), .HANDOVER_PS(2500)) u_harness (
        .inputs  ({1'b0, 1'b0, ref_clk}),
        .outputs (outputs)
    );

    // reference
    initial begin
        #(FIRST_REF_PS / 1000.0);
        forever begin
            ref_clk = 1'b1;
            #2 ref_clk = 1'b0;
            #2;
        end
    end

    // first change of each control
    always @(posedge outputs[16]) if (handed_at < 0) handed_at = $realtime;
    always @(posedge outputs[10]) if (enabled_at < 0) enabled_at = $realtime;
    always @(negedge outputs[9])  if (released_at < 0) released_at = $realtime;
    always @(posedge outputs[11]) if (pumps_at < 0) pumps_at = $realtime;

    initial begin
        #12;
        $display("handed = %0.3f", handed_at);
        $display("pfd_en = %0.3f", enabled_at);
        $display("div_rst = %0.3f", released_at);
        $display("pump_en = %0.3f", pumps_at);
        $finish;
    end

endmodule
