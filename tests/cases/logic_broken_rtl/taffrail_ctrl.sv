// Broken top for the logic bench's compile check

module taffrail_ctrl (
    input  logic ref_clk
    output logic locked
);
endmodule
