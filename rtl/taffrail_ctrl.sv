// Taffrail control logic

`timescale 1ns / 1ps

module taffrail_ctrl #(
    parameter int BIAS_SETTLE  = 1024,
    parameter int TAP_SETTLE   = 2048,
    parameter int FDIV_TIMEOUT = 64
) (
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
    output logic        icp_clamped
);

    localparam int SPREAD_HALF_PERIOD = 2000;
    localparam int SPREAD_DEPTH = 125829;

    // Resets, released on each domain's own clock
    logic ref_reset_n;
    logic fdiv_reset_n;

    ctrl_reset_sync ref_reset (
        .clock(ref_clk),
        .rst_n(rst_n),
        .reset_n(ref_reset_n)
    );

    ctrl_reset_sync fdiv_reset (
        .clock(fdiv),
        .rst_n(rst_n),
        .reset_n(fdiv_reset_n)
    );

    // fdiv edges, counted in Gray code and read in the reference domain
    logic [13:0] fdiv_count;

    ctrl_fdiv_counter counter (
        .fdiv(fdiv),
        .fdiv_reset_n(fdiv_reset_n),
        .ref_clk(ref_clk),
        .ref_reset_n(ref_reset_n),
        .count(fdiv_count)
    );

    // Registers
    logic [31:0] status;
    logic        enable, spread_enable, restart, auto_restart, clear_lock_lost;
    logic        force_band, force_icp, force_settle, forced_settle;
    logic [2:0]  forced_band;
    logic [4:0]  forced_icp;

    ctrl_registers #(
        .SPREAD_DEPTH(SPREAD_DEPTH),
        .SPREAD_PERIOD(2 * SPREAD_HALF_PERIOD)
    ) registers (
        .clock(ref_clk),
        .reset_n(ref_reset_n),
        .reg_write(reg_write),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_rdata(reg_rdata),
        .status(status),
        .enable(enable),
        .spread_enable(spread_enable),
        .restart(restart),
        .auto_restart(auto_restart),
        .clear_lock_lost(clear_lock_lost),
        .force_band(force_band),
        .forced_band(forced_band),
        .force_icp(force_icp),
        .forced_icp(forced_icp),
        .force_settle(force_settle),
        .forced_settle(forced_settle)
    );

    // Sequencer and lock detector
    logic [2:0] sequencer_band;
    logic [4:0] sequencer_icp;
    logic       sequencer_settle;
    logic       spread_request;
    logic [3:0] state_code;
    logic       lock_lost;
    logic [7:0] slip_count;

    ctrl_sequencer #(
        .BIAS_SETTLE(BIAS_SETTLE),
        .TAP_SETTLE(TAP_SETTLE),
        .FDIV_TIMEOUT(FDIV_TIMEOUT)
    ) sequencer (
        .clock(ref_clk),
        .reset_n(ref_reset_n),
        .enable(enable),
        .spread_enable(spread_enable),
        .restart(restart),
        .auto_restart(auto_restart),
        .clear_lock_lost(clear_lock_lost),
        .force_band(force_band),
        .forced_band(forced_band),
        .force_icp(force_icp),
        .fdiv_count(fdiv_count),
        .band(sequencer_band),
        .icp(sequencer_icp),
        .preset(preset),
        .tap(tap),
        .settle(sequencer_settle),
        .spread_request(spread_request),
        .locked(locked),
        .cal_done(cal_done),
        .cal_fail(cal_fail),
        .icp_clamped(icp_clamped),
        .lock_lost(lock_lost),
        .slip_count(slip_count),
        .state_code(state_code)
    );

    // Overrides, registered after the multiplexer so that the analog inputs see no switching glitch when a
    // force bit changes; reset to the sequencer's own reset levels
    always_ff @(posedge ref_clk or negedge ref_reset_n)
        if (!ref_reset_n) begin
            band <= 3'd4;
            icp <= 5'd16;
            settle <= 1'b1;
        end else begin
            band <= force_band ? forced_band : sequencer_band;
            icp <= force_icp ? forced_icp : sequencer_icp;
            settle <= force_settle ? forced_settle : sequencer_settle;
        end

    assign status = {7'd0, slip_count, lock_lost, state_code, icp, band, icp_clamped, cal_fail, cal_done, locked};

    // Modulator on fdiv, with its own reset release and request synchroniser
    spread_mod #(
        .HALF_PERIOD(SPREAD_HALF_PERIOD),
        .DEPTH(SPREAD_DEPTH)
    ) modulator (
        .fdiv(fdiv),
        .rst_n(rst_n),
        .spread_en(spread_request),
        .p(p)
    );

endmodule
