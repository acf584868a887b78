// Divider edge counter

`timescale 1ns / 1ps

module ctrl_fdiv_counter #(
    parameter int WIDTH = 14
) (
    input  logic             fdiv,
    input  logic             fdiv_reset_n,
    input  logic             ref_clk,
    input  logic             ref_reset_n,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_next;
    logic [WIDTH-1:0] gray;

    // Count fdiv edges and register the Gray code, so the crossing sees one bit change an edge
    assign binary_next = binary + 1'b1;

    always_ff @(posedge fdiv or negedge fdiv_reset_n)
        if (!fdiv_reset_n) begin
            binary <= '0;
            gray <= '0;
        end else begin
            binary <= binary_next;
            gray <= binary_next ^ (binary_next >> 1);
        end

    // Sample on the reference's falling edge, half a period away from the locked fdiv edges
    logic [WIDTH-1:0] gray_meta;
    logic [WIDTH-1:0] gray_sampled;

    always_ff @(negedge ref_clk or negedge ref_reset_n)
        if (!ref_reset_n) begin
            gray_meta <= '0;
            gray_sampled <= '0;
        end else begin
            gray_meta <= gray;
            gray_sampled <= gray_meta;
        end

    // Convert to binary in a prefix tree, four XOR levels for 14 bits, because the conversion has only the
    // reference's low phase. keep stops synthesis from folding the levels back into a chain of 13 gates.
    localparam int LEVELS = $clog2(WIDTH);

    (* keep *) logic [LEVELS:0][WIDTH-1:0] suffix;
    logic [WIDTH-1:0] sampled_binary;

    assign suffix[0] = gray_sampled;

    for (genvar level = 0; level < LEVELS; level++) begin : gray_to_binary
        for (genvar bit_index = 0; bit_index < WIDTH; bit_index++) begin : suffix_bit
            if (bit_index + (1 << level) < WIDTH) begin : pair
                assign suffix[level+1][bit_index] = suffix[level][bit_index] ^ suffix[level][bit_index + (1 << level)];
            end else begin : pass
                assign suffix[level+1][bit_index] = suffix[level][bit_index];
            end
        end
    end

    assign sampled_binary = suffix[LEVELS];

    always_ff @(posedge ref_clk or negedge ref_reset_n)
        if (!ref_reset_n) count <= '0;
        else              count <= sampled_binary;

endmodule
