// Divider ratio sequence for the cycles bench

`timescale 1ns / 1ps

module ratio_sequence #(
    parameter int LEAD = 6    // edges after the reset's release before the sequence
) (
    input  logic       fdiv,
    input  logic       rst_n,
    input  logic       spread_en,
    output logic [3:0] p
);

    localparam int LENGTH = 10;

    // Every ratio from 20 to 28 once, each short cycle ahead of its long partner, so that fdiv never
    // falls behind where a run of 24 would put it and the pump's correction keeps its sign
    function automatic logic [4:0] ratio_at(input int index);
        case (index)
            0: ratio_at = 5'd20;
            1: ratio_at = 5'd28;
            2: ratio_at = 5'd21;
            3: ratio_at = 5'd27;
            4: ratio_at = 5'd22;
            5: ratio_at = 5'd26;
            6: ratio_at = 5'd23;
            7: ratio_at = 5'd25;
            default: ratio_at = 5'd24;
        endcase
    endfunction

    // Reset release, as the modulator takes it
    logic [1:0] reset_sync;
    always_ff @(posedge fdiv or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    // Count edges and send the sequence once, N = 24 otherwise
    logic [5:0] count;
    always_ff @(posedge fdiv or negedge rst_n)
        if (!rst_n) begin
            count <= '0;
            p <= 4'd8;
        end else if (!reset_sync[1]) begin
            count <= '0;
            p <= 4'd8;
        end else begin
            if (count != '1) count <= count + 6'd1;
            if (spread_en && count >= LEAD && count < LEAD + LENGTH)
                p <= 4'(ratio_at(int'(count) - LEAD) - 5'd16);
            else
                p <= 4'd8;
        end

endmodule
