// -----------------------------------------------------------------------------
// tb_reset.sv  Unknown-output check of the sequencer after reset
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_reset;

    localparam real HALF = 2.5;

    logic        clk = 1'b0;
    logic        clock_run = 1'b0;
    logic        rst_n = 1'b1;
    logic [1:0]  op;
    logic [3:0]  addr;
    logic [31:0] wdata, key;

    logic [3:0]  a;
    logic [31:0] d, k;
    logic        we, wl_en, sl_en, search, hold, clamp, sleep, wake_boost, ready;

    topaz_seq dut (
        .clk, .rst_n, .op, .addr, .wdata, .key,
        .a, .d, .we, .wl_en, .k, .sl_en, .search, .hold, .clamp, .sleep,
        .wake_boost, .ready
    );

    always begin
        #HALF;
        if (clock_run) clk = ~clk;
    end

    // =========================================================================
    // Unknown bit count
    // =========================================================================

    int unknowns = 0;
    int samples  = 0;

    function automatic int unknown_bits(input logic [85:0] value);
        int count = 0;
        for (int i = 0; i < 86; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
        return count;
    endfunction

    task automatic sample(input string when);
        int found;
        found = unknown_bits({a, d, k, we, wl_en, sl_en, search, hold, clamp, sleep,
                              wake_boost, ready});
        samples++;
        if (found != 0)
            $display("UNKNOWN %0.3f ns, %s: %0d output bits", $realtime, when, found);
        unknowns += found;
    endtask

    task automatic half_cycles(input int count, input string when);
        repeat (count) begin
            #HALF;
            sample(when);
        end
    endtask

    // =========================================================================
    // Sequence
    // =========================================================================

    // Inputs stay unknown through reset, because nothing may reach an output
    // from them until ready is high.
    initial begin
        #1.0 rst_n = 1'b0;
        #0.05 sample("reset asserted, clock stopped");

        #0.7 clock_run = 1'b1;
        half_cycles(6, "in reset, inputs unknown");

        op = 2'b00;
        addr = 4'h0;
        wdata = '0;
        key = '0;
        #0.4 rst_n = 1'b1;
        half_cycles(6, "after release");

        op = 2'b01;
        addr = 4'h5;
        wdata = 32'h1234_5678;
        half_cycles(4, "write");
        op = 2'b10;
        key = 32'h8765_4321;
        half_cycles(4, "search");
        op = 2'b11;
        half_cycles(10, "sleep");
        op = 2'b00;
        half_cycles(8, "wake");

        $display("tb_reset: %0d samples", samples);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
