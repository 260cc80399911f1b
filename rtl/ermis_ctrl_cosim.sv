// ==============================================================================
// ermis_ctrl_cosim.sv : ermis_ctrl on two vectors for d_cosim
// ==============================================================================

`timescale 1ns / 1ps

module ermis_ctrl_cosim (
    input  logic [16:0] inputs,
    output logic [28:0] outputs
);

    // Verilator's d_cosim flow reorders ports, so every pin travels in one of
    // two vectors, in the order below.

    // inputs
    // [0]     ref_clk
    // [1]     rst_n
    // [2]     standby
    // [5:3]   reg_addr
    // [13:6]  reg_wdata
    // [14]    reg_we
    // [15]    div_clk
    // [16]    slip

    // outputs
    // [7:0]   reg_rdata
    // [12:8]  band
    // [16:13] p
    // [17]    preset
    // [18]    hold
    // [19]    pfd_en
    // [20]    pump_en
    // [21]    coarse_en
    // [22]    ring_en
    // [23]    div_rst
    // [24]    out_en
    // [25]    bias_en
    // [26]    lock
    // [27]    cal_fail
    // [28]    gear

    ermis_ctrl u_ctrl (
        .ref_clk   (inputs[0]),
        .rst_n     (inputs[1]),
        .standby   (inputs[2]),
        .reg_addr  (inputs[5:3]),
        .reg_wdata (inputs[13:6]),
        .reg_we    (inputs[14]),
        .div_clk   (inputs[15]),
        .slip      (inputs[16]),
        .reg_rdata (outputs[7:0]),
        .band      (outputs[12:8]),
        .p         (outputs[16:13]),
        .preset    (outputs[17]),
        .hold      (outputs[18]),
        .pfd_en    (outputs[19]),
        .pump_en   (outputs[20]),
        .coarse_en (outputs[21]),
        .ring_en   (outputs[22]),
        .div_rst   (outputs[23]),
        .out_en    (outputs[24]),
        .bias_en   (outputs[25]),
        .lock      (outputs[26]),
        .cal_fail  (outputs[27]),
        .gear      (outputs[28])
    );

endmodule
