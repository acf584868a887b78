// Logic testbench top

`timescale 1ns / 1fs

module logic_tb (
    input  logic        ref_clk,
    input  logic        fdiv,
    input  logic        rst_n,
    input  logic        reg_write,
    input  logic [1:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    output logic [31:0] reg_rdata,
    output logic [2:0]  band,
    output logic [4:0]  icp,
    output logic        preset,
    output logic [2:0]  tap,
    output logic        settle,
    output logic [3:0]  p,
    output logic        locked,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        icp_clamped,
    output logic [16:0] controls
);

    taffrail_ctrl dut (
        .ref_clk(ref_clk), .fdiv(fdiv), .rst_n(rst_n),
        .reg_write(reg_write), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .band(band), .icp(icp), .preset(preset), .tap(tap), .settle(settle), .p(p),
        .locked(locked), .cal_done(cal_done), .cal_fail(cal_fail), .icp_clamped(icp_clamped)
    );

    // Everything the model and the checks read each reference cycle, in one word
    assign controls = {icp_clamped, cal_fail, cal_done, locked, settle, preset, tap, icp, band};

endmodule
