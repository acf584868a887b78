// Ratio sequence of the cycles bench: print N after each fdiv edge

`timescale 1ns / 1ps

module ratio_sequence_tb;
    logic fdiv = 1'b0;
    logic rst_n = 1'b1;
    logic spread_en = 1'b1;
    logic [3:0] p;

    ratio_sequence dut (.fdiv(fdiv), .rst_n(rst_n), .spread_en(spread_en), .p(p));

    always #4 fdiv = ~fdiv;

    // Pulse the reset as the bench does, then read 24 edges spread on and 24 spread off
    initial begin
        #0.1 rst_n = 1'b0;
        #0.4 rst_n = 1'b1;
        repeat (24) begin
            @(posedge fdiv);
            #1 $display("on %0d", 16 + p);
        end
        spread_en = 1'b0;
        rst_n = 1'b0;
        #1 rst_n = 1'b1;
        repeat (24) begin
            @(posedge fdiv);
            #1 $display("off %0d", 16 + p);
        end
        $finish;
    end
endmodule
