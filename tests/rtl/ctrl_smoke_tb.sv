// Control logic smoke testbench

`timescale 1ns / 1fs

module ctrl_smoke_tb;

    localparam real REF_NS = 8.0;
    localparam int  BIAS_SETTLE = 64;
    localparam int  TAP_SETTLE = 256;

    localparam logic [3:0] IDLE = 4'd0, BIAS = 4'd1, PRESET = 4'd2, SEARCH = 4'd3, CHECK = 4'd4, KVCO = 4'd5,
                           OPEN = 4'd6, ACQUIRE = 4'd7, LOCKED = 4'd8, SPREADING = 4'd9, FAILED = 4'd10,
                           RELOCK = 4'd11;

    // fdiv sources
    localparam int FIXED = 0, TUNED = 1, STOPPED = 2;

    logic        ref_clk = 1'b0;
    logic        fdiv = 1'b0;
    logic        rst_n = 1'b1;
    logic        reg_write = 1'b0;
    logic [1:0]  reg_addr = 2'd1;
    logic [31:0] reg_wdata = '0;
    logic [31:0] reg_rdata;
    logic [2:0]  band;
    logic [4:0]  icp;
    logic        preset;
    logic [2:0]  tap;
    logic        settle;
    logic [3:0]  p;
    logic        locked, cal_done, cal_fail, icp_clamped;

    int  source = STOPPED;
    int  skip_pulses = 0;
    bit  clocks_on = 1'b0;
    bit  watching = 1'b0;
    int  passed = 0;
    int  failed = 0;
    int  unknown_cycles = 0;

    taffrail_ctrl #(
        .BIAS_SETTLE(BIAS_SETTLE),
        .TAP_SETTLE(TAP_SETTLE)
    ) dut (.*);

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    // Reference at 125 MHz
    always begin
        #(REF_NS / 2);
        if (clocks_on) ref_clk = !ref_clk;
    end

    // Oscillator stand-in: 100 MHz a code, -250 MHz/V, band 4 at 0.55 V is 2.970 GHz
    function automatic real tap_volts(input logic [2:0] code);
        case (code)
            3'd0:    tap_volts = 0.30;
            3'd1:    tap_volts = 0.45;
            3'd2:    tap_volts = 0.55;
            3'd3:    tap_volts = 0.65;
            default: tap_volts = 0.80;
        endcase
    endfunction

    function automatic real oscillator_hz(input logic [2:0] code, input real volts);
        oscillator_hz = 2.970e9 + (4.0 - code) * 100.0e6 - 250.0e6 * (volts - 0.55);
    endfunction

    // fdiv: a fixed 125.1 MHz, the stand-in divided by 24 while preset, the reference 1 ns late while closed,
    // with skip_pulses pulses left out there
    always begin
        if (!clocks_on || source == STOPPED) begin
            #(REF_NS);
        end else if (source == FIXED) begin
            #(REF_NS / 2 / 1.0008) fdiv = !fdiv;
        end else if (preset) begin
            #(12.0e9 / oscillator_hz(band, tap_volts(tap))) fdiv = !fdiv;
        end else if (skip_pulses > 0) begin
            @(posedge ref_clk);
            skip_pulses--;
        end else begin
            @(posedge ref_clk);
            #1.0 fdiv = 1'b1;
            @(negedge ref_clk);
            #1.0 fdiv = 1'b0;
        end
    end

    // Reduce with XOR, because Icarus's $isunknown misreads concatenations over 32 bits
    function automatic bit unknown_outputs();
        unknown_outputs = (^{reg_rdata, band, icp, preset, tap, settle, p, locked, cal_done, cal_fail, icp_clamped}) === 1'bx;
    endfunction

    // Every output defined on every reference edge
    always @(posedge ref_clk)
        if (watching && unknown_outputs())
            unknown_cycles++;

    // Sequencer states in the order they appear
    logic [3:0] state;
    logic [3:0] visited [0:31];
    int         visits = 0;
    assign state = dut.state_code;

    always @(posedge ref_clk)
        if (watching && (visits == 0 || visited[visits - 1] != state) && visits < 32) begin
            visited[visits] = state;
            visits++;
        end

    function automatic string walk();
        walk = "";
        for (int index = 0; index < visits; index++)
            walk = {walk, $sformatf("%0d ", visited[index])};
    endfunction

    task automatic write_register(input logic [1:0] address, input logic [31:0] data);
        @(negedge ref_clk);
        reg_write = 1'b1;
        reg_addr = address;
        reg_wdata = data;
        @(negedge ref_clk);
        reg_write = 1'b0;
        reg_addr = 2'd1;
    endtask

    task automatic read_register(input logic [1:0] address, output logic [31:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        #1 data = reg_rdata;
        reg_addr = 2'd1;
    endtask

    task automatic wait_state(input logic [3:0] target, input int limit, output bit reached);
        reached = 1'b0;
        for (int cycle = 0; cycle < limit && !reached; cycle++) begin
            @(posedge ref_clk);
            reached = (state == target);
        end
    endtask

    logic [31:0] value;
    bit          reached;
    int          codes_seen;
    logic [3:0]  first_code;

    initial begin
        // Reset without clocks
        #1 rst_n = 1'b0;
        #20;
        check(!unknown_outputs(),
              "an output is unknown in reset without a clock");
        check(p == 4'd8 && preset && settle && !locked && !cal_fail, "reset values");

        clocks_on = 1'b1;
        source = FIXED;
        #100 rst_n = 1'b1;
        watching = 1'b1;
        repeat (8) @(posedge ref_clk);
        check(state == IDLE, "the sequencer waits in IDLE until enabled");

        // Registers
        $display("registers");
        read_register(2'd2, value);
        check(value == {2'b00, 12'd4000, 18'd125829}, $sformatf("SPREAD reads %h", value));
        write_register(2'd2, 32'h0000_1234);
        read_register(2'd2, value);
        check(value == {2'b00, 12'd4000, 18'd125829}, "a SPREAD write is ignored");
        write_register(2'd3, 32'hFFFF_F00B);
        read_register(2'd3, value);
        check(value == 32'h0000_000B, $sformatf("OVERRIDE reads %h", value));
        check(band == 3'd5, "force_band drives the band");
        write_register(2'd3, 32'h0000_0000);
        // The override's outputs are registered, so they follow one reference cycle after the write
        @(posedge ref_clk);
        #1 check(band == 3'd4, "the band returns to the sequencer's");

        // A fixed fdiv at 4099 a window holds no spread, so the check must fail
        $display("fixed fdiv: expect a walk to cal_fail");
        visits = 0;
        write_register(2'd0, 32'h0000_0001);
        read_register(2'd0, value);
        check(value == 32'h0000_0001, $sformatf("CTRL reads %h", value));
        write_register(2'd0, 32'hFFFF_FFF9);
        read_register(2'd0, value);
        check(value == 32'h0000_0009, $sformatf("CTRL with auto_restart reads %h", value));
        write_register(2'd0, 32'h0000_0001);
        wait_state(FAILED, 40000, reached);
        check(reached, "the fixed-rate walk did not reach FAILED");
        $display("states = %s", walk());
        check(visits == 6 && visited[1] == BIAS && visited[2] == PRESET && visited[3] == SEARCH
              && visited[4] == CHECK && visited[5] == FAILED, "states of the fixed-rate walk");
        repeat (4) @(posedge ref_clk);
        check(cal_fail && preset && !locked && !cal_done, "FAILED holds the loop preset with cal_fail");

        // Restart with the stand-in oscillator, which must lock on band 4 at code 11
        $display("stand-in oscillator: expect lock on band 4, code 11");
        source = TUNED;
        visits = 0;
        write_register(2'd0, 32'h0000_0005);
        read_register(2'd0, value);
        check(value == 32'h0000_0001, "restart reads 0");
        wait_state(LOCKED, 70000, reached);
        check(reached, "the stand-in walk did not reach LOCKED");
        $display("states = %s", walk());
        check(visits == 9 && visited[0] == FAILED && visited[1] == BIAS && visited[2] == PRESET && visited[3] == SEARCH
              && visited[4] == CHECK && visited[5] == KVCO && visited[6] == OPEN && visited[7] == ACQUIRE
              && visited[8] == LOCKED, "states of the stand-in walk");
        repeat (4) @(posedge ref_clk);
        $display("band = %0d", band);
        $display("icp_code = %0d", icp);
        check(band == 3'd4, "band search");
        check(icp == 5'd11 && !icp_clamped, "pump code");
        check(locked && cal_done && !cal_fail && !preset && !settle, "locked outputs");
        read_register(2'd1, value);
        check(value == {15'd0, 1'b0, LOCKED, 5'd11, 3'd4, 4'b0011}, $sformatf("STATUS reads %h", value));

        // One missing pulse is a slip: lock drops, the loop stays closed and lock is judged again in place
        $display("one pulse missing: expect RELOCK, then lock again with lock_lost held");
        skip_pulses = 1;
        wait_state(RELOCK, 8, reached);
        check(reached, "a missing pulse did not drop lock within 8 cycles");
        repeat (2) @(posedge ref_clk);
        check(!locked && !preset && !settle && band == 3'd4 && icp == 5'd11 && cal_done,
              "the loop stays closed on its band and code after a slip");
        read_register(2'd1, value);
        check(value[16] && value[24:17] == 8'd1 && value[15:12] == RELOCK,
              $sformatf("STATUS after a slip reads %h", value));
        wait_state(LOCKED, 3 * 4096 + 8, reached);
        check(reached, "lock was not declared again within three windows of the slip");
        read_register(2'd1, value);
        check(value[16] && value[24:17] == 8'd1, $sformatf("lock_lost and the slip count stay set: %h", value));
        write_register(2'd1, 32'hFFFE_FFFF);
        read_register(2'd1, value);
        check(value[16] && value[24:17] == 8'd1, "a write without bit 16 leaves lock_lost");
        write_register(2'd1, 32'h0001_0000);
        read_register(2'd1, value);
        check(!value[16] && value[24:17] == 8'd0 && value[15:12] == LOCKED,
              $sformatf("writing 1 to lock_lost clears it and the slip count: %h", value));

        // Spreading moves p away from 8
        $display("spreading");
        write_register(2'd0, 32'h0000_0003);
        codes_seen = 0;
        first_code = p;
        repeat (3000) begin
            @(posedge ref_clk);
            if (p != first_code) codes_seen++;
        end
        check(state == SPREADING && locked, "spreading keeps lock");
        check(first_code == 4'd8 && codes_seen > 100, "p moves while spreading");

        // A stopped fdiv slips at once, then fails once the stall is seen
        $display("fdiv stopped");
        source = STOPPED;
        wait_state(RELOCK, 8, reached);
        check(reached, "a stopped fdiv did not drop lock within 8 cycles");
        wait_state(FAILED, 64 + 8, reached);
        check(reached, "a stopped fdiv did not reach FAILED after the stall limit");
        repeat (4) @(posedge ref_clk);
        check(cal_fail && !locked && preset, "cal_fail after fdiv stops");
        read_register(2'd1, value);
        check(value[16], "a stopped fdiv sets lock_lost");

        // With auto_restart set a slip restarts the sequence, and a stopped fdiv fails at PRESET; band and code are
        // forced to skip the search
        $display("auto_restart: expect lock, then BIAS when fdiv stops");
        source = TUNED;
        write_register(2'd3, {22'd0, 5'd11, 1'b1, 3'd4, 1'b1});
        write_register(2'd0, 32'h0000_000D);
        wait_state(LOCKED, 70000, reached);
        check(reached, "no lock with auto_restart set");
        source = STOPPED;
        wait_state(BIAS, 8, reached);
        check(reached, "a stopped fdiv with auto_restart did not restart within 8 cycles");
        wait_state(FAILED, BIAS_SETTLE + 8, reached);
        check(reached, "a stopped fdiv did not reach FAILED after the bias settle");
        repeat (4) @(posedge ref_clk);
        check(cal_fail && !locked && preset, "cal_fail after fdiv stops with auto_restart");
        write_register(2'd3, 32'h0000_0000);

        // Disabling returns to IDLE
        write_register(2'd0, 32'h0000_0000);
        repeat (4) @(posedge ref_clk);
        check(state == IDLE && !cal_fail && preset && settle, "disabled sequencer idles preset");

        $display("unknown_output_cycles = %0d", unknown_cycles);
        check(unknown_cycles == 0, "an output was unknown after reset");
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
