// Control registers

`timescale 1ns / 1ps

module ctrl_registers #(
    parameter int SPREAD_DEPTH  = 125829,
    parameter int SPREAD_PERIOD = 4000
) (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        reg_write,
    input  logic [1:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    output logic [31:0] reg_rdata,
    input  logic [31:0] status,
    output logic        enable,
    output logic        spread_enable,
    output logic        restart,
    output logic        auto_restart,
    output logic        clear_lock_lost,
    output logic        force_band,
    output logic [2:0]  forced_band,
    output logic        force_icp,
    output logic [4:0]  forced_icp,
    output logic        force_settle,
    output logic        forced_settle
);

    localparam logic [1:0] CTRL = 2'd0;
    localparam logic [1:0] STATUS = 2'd1;
    localparam logic [1:0] SPREAD = 2'd2;
    localparam logic [1:0] OVERRIDE = 2'd3;

    // The modulator's depth and period are fixed at build, so SPREAD reads them back and ignores writes
    localparam logic [31:0] SPREAD_VALUE = {2'b00, 12'(SPREAD_PERIOD), 18'(SPREAD_DEPTH)};

    logic [11:0] override;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            enable <= 1'b0;
            spread_enable <= 1'b0;
            restart <= 1'b0;
            auto_restart <= 1'b0;
            clear_lock_lost <= 1'b0;
            override <= '0;
        end else begin
            restart <= reg_write && reg_addr == CTRL && reg_wdata[2];
            if (reg_write && reg_addr == CTRL) begin
                enable <= reg_wdata[0];
                spread_enable <= reg_wdata[1];
                auto_restart <= reg_wdata[3];
            end

            // STATUS is read-only apart from lock_lost, which a 1 clears together with the slip count
            clear_lock_lost <= reg_write && reg_addr == STATUS && reg_wdata[16];
            if (reg_write && reg_addr == OVERRIDE)
                override <= reg_wdata[11:0];
        end

    assign force_band = override[0];
    assign forced_band = override[3:1];
    assign force_icp = override[4];
    assign forced_icp = override[9:5];
    assign force_settle = override[10];
    assign forced_settle = override[11];

    // Read back; unused bits read 0
    always_comb
        case (reg_addr)
            CTRL:     reg_rdata = {28'd0, auto_restart, 1'b0, spread_enable, enable};
            STATUS:   reg_rdata = status;
            SPREAD:   reg_rdata = SPREAD_VALUE;
            default:  reg_rdata = {20'd0, override};
        endcase

endmodule
