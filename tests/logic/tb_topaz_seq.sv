// -----------------------------------------------------------------------------
// tb_topaz_seq.sv  Self-checking testbench of the sequencer
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_topaz_seq;

    localparam real HALF        = 2.5;
    localparam int  WAKE_CYCLES = 2;
    localparam int  RANDOM_CYCLES = 4000;

    localparam logic [1:0] OP_IDLE   = 2'b00;
    localparam logic [1:0] OP_WRITE  = 2'b01;
    localparam logic [1:0] OP_SEARCH = 2'b10;
    localparam logic [1:0] OP_SLEEP  = 2'b11;

    // =========================================================================
    // Device under test
    // =========================================================================

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [1:0]  op = OP_IDLE;
    logic [3:0]  addr = '0;
    logic [31:0] wdata = '0;
    logic [31:0] key = '0;

    logic [3:0]  a;
    logic [31:0] d, k;
    logic        we, wl_en, sl_en, search, hold, clamp, sleep, wake_boost, ready;

    topaz_seq dut (
        .clk, .rst_n, .op, .addr, .wdata, .key,
        .a, .d, .we, .wl_en, .k, .sl_en, .search, .hold, .clamp, .sleep,
        .wake_boost, .ready
    );

    // =========================================================================
    // Clock
    // =========================================================================

    // Clearing clock_run after an edge freezes clk at that level.
    logic clock_run = 1'b1;

    always begin
        #HALF;
        if (clock_run) clk = ~clk;
    end

    // =========================================================================
    // Failure log
    // =========================================================================

    int failures = 0;
    int checks   = 0;
    int shown    = 0;

    realtime t_rise = -1.0, t_fall = -1.0, t_reset = -1.0;
    realtime t_ad = -1.0, t_search_rise = -1.0, t_wl_rise = -1.0;
    int      search_edges = 0;

    task automatic fail(input string what);
        failures++;
        if (shown < 30) begin
            $display("FAIL %0.3f ns: %s", $realtime, what);
            shown++;
        end
    endtask

    // =========================================================================
    // Reference model
    // =========================================================================

    typedef enum {M_RESET, M_RUN, M_ENTRY, M_ASLEEP, M_WAKE} mode_t;

    mode_t       m_mode;
    int          m_step;
    int          m_sync;
    logic [3:0]  m_a;
    logic [31:0] m_d, m_k;
    logic        m_we, m_wl_en, m_sl_en, m_search, m_hold, m_clamp, m_sleep;
    logic        m_boost, m_ready;
    logic        m_hold_release;
    int          m_searches;
    int          m_writes;
    int          m_sleeps;
    int          resets = 0;

    task automatic model_reset();
        m_mode         = M_RESET;
        m_sync         = 0;
        m_step         = 0;
        m_a            = '0;
        m_d            = '0;
        m_k            = '0;
        m_we           = 1'b0;
        m_wl_en        = 1'b0;
        m_sl_en        = 1'b0;
        m_search       = 1'b0;
        m_hold         = 1'b1;
        m_clamp        = 1'b0;
        m_sleep        = 1'b0;
        m_boost        = 1'b0;
        m_ready        = 1'b0;
        m_hold_release = 1'b0;
    endtask

    task automatic model_rising();
        logic taken;
        taken    = m_ready;
        m_we     = 1'b0;
        m_wl_en  = 1'b0;
        m_search = 1'b0;
        m_boost  = 1'b0;

        case (m_mode)
            M_RESET: begin
                m_sync++;
                if (m_sync == 2) begin
                    m_mode  = M_RUN;
                    m_ready = 1'b1;
                    m_sl_en = 1'b1;
                    m_hold  = 1'b0;
                end
            end

            M_RUN:
                if (taken) begin
                    case (op)
                        OP_WRITE: begin
                            m_a  = addr;
                            m_d  = wdata;
                            m_we = 1'b1;
                            m_writes++;
                        end
                        OP_SEARCH: begin
                            m_k      = key;
                            m_search = 1'b1;
                            m_searches++;
                        end
                        OP_SLEEP: begin
                            m_mode  = M_ENTRY;
                            m_step  = 0;
                            m_ready = 1'b0;
                            m_sl_en = 1'b0;
                            m_hold  = 1'b1;
                            m_sleeps++;
                        end
                        default: ;
                    endcase
                    if (op != OP_SLEEP) m_hold = 1'b0;
                end

            M_ENTRY: begin
                m_step++;
                if (m_step == 1) m_clamp = 1'b1;
                if (m_step == 2) begin
                    m_sleep = 1'b1;
                    m_mode  = M_ASLEEP;
                end
            end

            M_ASLEEP:
                if (op != OP_SLEEP) begin
                    m_mode  = M_WAKE;
                    m_step  = 0;
                    m_sleep = 1'b0;
                    m_boost = 1'b1;
                end

            M_WAKE: begin
                m_step++;
                if (m_step == 1) begin
                    m_clamp = 1'b0;
                    m_sl_en = 1'b1;
                end
                if (m_step == WAKE_CYCLES - 1) begin
                    m_ready        = 1'b1;
                    m_hold_release = 1'b1;
                    m_mode         = M_RUN;
                end
            end

            default: ;
        endcase
    endtask

    task automatic model_falling();
        m_search = 1'b0;
        m_wl_en  = m_we;
        if (m_hold_release) begin
            m_hold         = 1'b0;
            m_hold_release = 1'b0;
        end
    endtask

    initial model_reset();

    always @(posedge clk) if (rst_n) model_rising();
    always @(negedge clk) if (rst_n && m_mode != M_RESET) model_falling();

    // =========================================================================
    // Output comparison
    // =========================================================================

    task automatic compare(input string when);
        checks++;
        if (a          !== m_a)     fail($sformatf("%s: a %h, expected %h", when, a, m_a));
        if (d          !== m_d)     fail($sformatf("%s: d %h, expected %h", when, d, m_d));
        if (k          !== m_k)     fail($sformatf("%s: k %h, expected %h", when, k, m_k));
        if (we         !== m_we)    fail($sformatf("%s: we %b, expected %b", when, we, m_we));
        if (wl_en      !== m_wl_en) fail($sformatf("%s: wl_en %b, expected %b", when, wl_en, m_wl_en));
        if (sl_en      !== m_sl_en) fail($sformatf("%s: sl_en %b, expected %b", when, sl_en, m_sl_en));
        if (search     !== m_search) fail($sformatf("%s: search %b, expected %b", when, search, m_search));
        if (hold       !== m_hold)  fail($sformatf("%s: hold %b, expected %b", when, hold, m_hold));
        if (clamp      !== m_clamp) fail($sformatf("%s: clamp %b, expected %b", when, clamp, m_clamp));
        if (sleep      !== m_sleep) fail($sformatf("%s: sleep %b, expected %b", when, sleep, m_sleep));
        if (wake_boost !== m_boost) fail($sformatf("%s: wake_boost %b, expected %b", when, wake_boost, m_boost));
        if (ready      !== m_ready) fail($sformatf("%s: ready %b, expected %b", when, ready, m_ready));
    endtask

    always @(posedge clk) begin
        #0.2;
        compare("after rising edge");
        if (m_search && t_search_rise != t_rise)
            fail("search cycle without its own search edge");
    end

    always @(negedge clk) begin
        #0.2;
        compare("after falling edge");
    end

    always @(negedge rst_n) begin
        resets++;
        model_reset();
        #0.05;
        compare("after reset assertion");
    end

    // =========================================================================
    // Edge timing monitors
    // =========================================================================

    always @(posedge clk)   t_rise  = $realtime;
    always @(negedge clk)   t_fall  = $realtime;
    always @(negedge rst_n) t_reset = $realtime;

    function automatic bit now(input realtime t);
        return t == $realtime;
    endfunction

    always @(a or d) begin
        t_ad = $realtime;
        if (!now(t_rise) && !now(t_reset)) fail("a or d moved away from a rising edge");
    end

    always @(we or k or sl_en or clamp or sleep or wake_boost or ready)
        if (!now(t_rise) && !now(t_reset)) fail("registered output moved away from a rising edge");

    always @(hold)
        if (!now(t_rise) && !now(t_fall) && !now(t_reset)) fail("hold moved away from a clock edge");

    always @(posedge search) begin
        search_edges++;
        t_search_rise = $realtime;
        if (!now(t_rise)) fail("search rose away from a rising edge");
    end

    always @(negedge search)
        if (!now(t_fall) && !now(t_reset)) fail("search fell away from a falling edge");

    // The WL window must open on a falling edge after a and d have settled,
    // and close on the next rising edge with no change of a or d inside it.
    always @(posedge wl_en) begin
        t_wl_rise = $realtime;
        if (!now(t_fall)) fail("wl_en rose away from a falling edge");
        if (t_ad > t_rise) fail("wl_en rose before a and d settled");
    end

    always @(negedge wl_en) begin
        if (!now(t_rise) && !now(t_reset)) fail("wl_en fell away from a rising edge");
        if (t_ad > t_wl_rise && !now(t_ad)) fail("a or d moved inside the WL window");
    end

    // =========================================================================
    // Stimulus
    // =========================================================================

    int seed = 20240611;

    task automatic drive(input logic [1:0] code);
        @(negedge clk);
        op    = code;
        addr  = $random(seed);
        wdata = $random(seed);
        key   = $random(seed);
    endtask

    task automatic cycles(input logic [1:0] code, input int count);
        repeat (count) drive(code);
    endtask

    // The pulse starts 0.4 to 0.9 ns after a falling edge and low_ns ends in
    // 0.3 ns, so neither edge of rst_n meets a clock edge.
    task automatic reset_pulse(input real low_ns);
        @(negedge clk);
        #($urandom(seed) % 500 * 0.001 + 0.4);
        rst_n = 1'b0;
        #(low_ns);
        rst_n = 1'b1;
    endtask

    // Stop the clock at the given level once sleep is high, change OP while
    // it is stopped, then restart it.
    task automatic sleep_stopped(input logic level, input real stop_ns, input logic [1:0] wake_op);
        cycles(OP_SLEEP, 4);
        if (m_sleep) begin
            if (level) @(posedge clk); else @(negedge clk);
            clock_run = 1'b0;
            #(stop_ns / 2);
            op = wake_op;
            #(stop_ns / 2);
            clock_run = 1'b1;
        end
    endtask

    // =========================================================================
    // Directed sleep and wake timing
    // =========================================================================

    realtime t_entry, t_wake;
    realtime t_sl_en_fall, t_hold_rise, t_clamp_rise, t_sleep_rise;
    realtime t_sleep_fall, t_boost_rise, t_boost_fall, t_clamp_fall;
    realtime t_sl_en_rise, t_ready_rise, t_hold_fall;

    always @(negedge sl_en)      t_sl_en_fall = $realtime;
    always @(posedge sl_en)      t_sl_en_rise = $realtime;
    always @(posedge hold)       t_hold_rise  = $realtime;
    always @(negedge hold)       t_hold_fall  = $realtime;
    always @(posedge clamp)      t_clamp_rise = $realtime;
    always @(negedge clamp)      t_clamp_fall = $realtime;
    always @(posedge sleep)      t_sleep_rise = $realtime;
    always @(negedge sleep)      t_sleep_fall = $realtime;
    always @(posedge wake_boost) t_boost_rise = $realtime;
    always @(negedge wake_boost) t_boost_fall = $realtime;
    always @(posedge ready)      t_ready_rise = $realtime;

    task automatic expect_at(input string what, input realtime seen, input realtime wanted);
        checks++;
        if (seen != wanted)
            fail($sformatf("%s at %0.3f ns, expected %0.3f ns", what, seen, wanted));
    endtask

    task automatic directed_sleep_wake(input logic level);
        realtime period;
        period = 2.0 * HALF;

        drive(OP_SLEEP);
        @(posedge clk) t_entry = $realtime;
        cycles(OP_SLEEP, 4);
        expect_at("entry: sl_en fall", t_sl_en_fall, t_entry);
        expect_at("entry: hold rise",  t_hold_rise,  t_entry);
        expect_at("entry: clamp rise", t_clamp_rise, t_entry + period);
        expect_at("entry: sleep rise", t_sleep_rise, t_entry + 2.0 * period);

        if (level) @(posedge clk); else @(negedge clk);
        clock_run = 1'b0;
        #23.7;
        op = OP_SEARCH;
        key = 32'h9999_6666;
        #31.1;
        clock_run = 1'b1;

        @(posedge clk) t_wake = $realtime;
        #0.1;
        cycles(OP_SEARCH, WAKE_CYCLES);
        cycles(OP_IDLE, 3);
        expect_at("wake: sleep fall",  t_sleep_fall, t_wake);
        expect_at("wake: boost rise",  t_boost_rise, t_wake);
        expect_at("wake: boost fall",  t_boost_fall, t_wake + period);
        expect_at("wake: clamp fall",  t_clamp_fall, t_wake + period);
        expect_at("wake: sl_en rise",  t_sl_en_rise, t_wake + period);
        expect_at("wake: ready rise",  t_ready_rise, t_wake + (WAKE_CYCLES - 1) * period);
        expect_at("wake: hold fall",   t_hold_fall,  t_wake + (WAKE_CYCLES - 1) * period + HALF);
        expect_at("wake: first search", t_search_rise, t_wake + WAKE_CYCLES * period);
    endtask

    // =========================================================================
    // Sequence
    // =========================================================================

    int roll;

    initial begin
        // Power-on reset with the clock running
        #0.3 rst_n = 1'b0;
        #11.0 rst_n = 1'b1;
        cycles(OP_IDLE, 3);
        if (!ready) fail("ready low after reset release");

        // Writes back to back and apart
        cycles(OP_WRITE, 4);
        drive(OP_IDLE);
        drive(OP_WRITE);
        drive(OP_IDLE);

        // Searches back to back, then mixed with writes
        cycles(OP_SEARCH, 6);
        drive(OP_WRITE);
        drive(OP_SEARCH);
        drive(OP_WRITE);
        drive(OP_SEARCH);
        cycles(OP_IDLE, 2);

        // Sleep and wake, clock stopped high and low
        directed_sleep_wake(1'b1);
        cycles(OP_IDLE, 2);
        directed_sleep_wake(1'b0);
        cycles(OP_IDLE, 2);

        // Sleep straight after a write and after a search
        drive(OP_WRITE);
        cycles(OP_SLEEP, 5);
        cycles(OP_WRITE, 4);
        drive(OP_SEARCH);
        cycles(OP_SLEEP, 5);
        cycles(OP_SEARCH, 4);

        // OP leaves sleep during entry, so entry completes and wake follows
        drive(OP_SLEEP);
        cycles(OP_IDLE, 6);

        // Reset while asleep with the clock stopped
        cycles(OP_SLEEP, 4);
        @(posedge clk) clock_run = 1'b0;
        #7.3 rst_n = 1'b0;
        #5.1 op = OP_IDLE;
        #4.0 rst_n = 1'b1;
        #3.3 clock_run = 1'b1;
        cycles(OP_IDLE, 3);

        // Reset in the middle of searches and writes
        fork
            cycles(OP_SEARCH, 6);
            reset_pulse(7.3);
        join
        cycles(OP_WRITE, 5);

        // Random commands, sleeps with a stopped clock, and resets
        repeat (RANDOM_CYCLES) begin
            roll = $urandom(seed) % 100;
            if (roll < 35)
                drive(OP_WRITE);
            else if (roll < 70)
                drive(OP_SEARCH);
            else if (roll < 88)
                drive(OP_IDLE);
            else if (roll < 96)
                cycles(OP_SLEEP, 1 + $urandom(seed) % 6);
            else if (roll < 98)
                sleep_stopped($urandom(seed) % 2, 5.0 + $urandom(seed) % 40, OP_IDLE);
            else if (roll < 99)
                fork
                    cycles(OP_WRITE, 3);
                    reset_pulse(1.3 + $urandom(seed) % 12);
                join
            else
                sleep_stopped($urandom(seed) % 2, 12.0, OP_SEARCH);
        end
        cycles(OP_IDLE, 8);

        // Every search taken must have produced exactly one search edge.
        checks++;
        if (search_edges != m_searches)
            fail($sformatf("%0d search edges for %0d searches", search_edges, m_searches));

        $display("tb_topaz_seq: %0d checks, %0d writes, %0d searches, %0d sleeps, %0d resets",
                 checks, m_writes, m_searches, m_sleeps, resets);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
