// Reset synchroniser

`timescale 1ns / 1ps

module ctrl_reset_sync (
    input  logic clock,
    input  logic rst_n,
    output logic reset_n
);

    logic [1:0] stages;

    // Assert at once, release after two clock edges
    always_ff @(posedge clock or negedge rst_n)
        if (!rst_n) stages <= 2'b00;
        else        stages <= {stages[0], 1'b1};

    assign reset_n = stages[1];

endmodule
