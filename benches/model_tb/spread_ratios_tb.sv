// Modulator ratio recorder

`timescale 1ns / 1ps

module spread_ratios_tb;

    localparam real CLOCK_NS = 8.0;

    logic       fdiv = 1'b0;
    logic       rst_n = 1'b0;
    logic       spread_en = 1'b0;
    logic [3:0] p;
    int         cycles;

    spread_mod dut (.fdiv(fdiv), .rst_n(rst_n), .spread_en(spread_en), .p(p));

    // Run the divider clock
    always #(CLOCK_NS / 2) fdiv = ~fdiv;

    initial begin
        if (!$value$plusargs("cycles=%d", cycles))
            cycles = 13100;

        // Release reset with spreading requested, as the sequencer does in lock
        #(3 * CLOCK_NS) rst_n = 1'b1;
        spread_en = 1'b1;

        // Print the ratio of each cycle just after its fdiv edge
        repeat (cycles) begin
            @(posedge fdiv);
            #1;
            if ($isunknown(p)) begin
                $display("unknown p");
                $finish;
            end
            $display("ratio %0d", 16 + p);
        end
        $display("done %0d", cycles);
        $finish;
    end

endmodule
