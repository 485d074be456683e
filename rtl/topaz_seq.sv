// -----------------------------------------------------------------------------
// topaz_seq.sv  Write, search, sleep and wake sequencer
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module topaz_seq #(
    parameter int WAKE_CYCLES = 2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  op,
    input  logic [3:0]  addr,
    input  logic [31:0] wdata,
    input  logic [31:0] key,
    output logic [3:0]  a,
    output logic [31:0] d,
    output logic        we,
    output logic        wl_en,
    output logic [31:0] k,
    output logic        sl_en,
    output logic        search,
    output logic        hold,
    output logic        clamp,
    output logic        sleep,
    output logic        wake_boost,
    output logic        ready
);

    localparam logic [1:0] OP_WRITE  = 2'b01;
    localparam logic [1:0] OP_SEARCH = 2'b10;
    localparam logic [1:0] OP_SLEEP  = 2'b11;

    localparam int COUNT_WIDTH = (WAKE_CYCLES > 3) ? $clog2(WAKE_CYCLES - 2) : 1;

    typedef enum logic [2:0] {
        RUN     = 3'd0,
        PARK    = 3'd1,
        CLAMPED = 3'd2,
        ASLEEP  = 3'd3,
        BOOST   = 3'd4,
        SETTLE  = 3'd5
    } state_t;

    // =========================================================================
    // Reset release
    // =========================================================================

    // awake is the only reset of the other flops, so they leave reset together
    // on the second rising edge after rst_n rises.
    logic [1:0] release_sync;
    logic       awake;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};

    assign awake = release_sync[1];

    // =========================================================================
    // Mode control
    // =========================================================================

    state_t                 state, state_next;
    logic                   busy, busy_next;
    logic                   busy_late;
    logic                   parked, parked_next;
    logic                   clamp_next, sleep_next, boost_next;
    logic [COUNT_WIDTH-1:0] count, count_next;

    // ready, sl_en and hold are gated with awake, so rst_n forces them at once
    // and they cannot glitch while the flops behind them clear.
    assign ready = awake & ~busy;
    assign sl_en = awake & ~parked;
    assign hold  = ~awake | busy | busy_late;

    always_comb begin
        state_next  = state;
        busy_next   = busy;
        parked_next = parked;
        clamp_next  = clamp;
        sleep_next  = sleep;
        boost_next  = 1'b0;
        count_next  = count;

        case (state)
            RUN:
                if (op == OP_SLEEP) begin
                    state_next  = PARK;
                    busy_next   = 1'b1;
                    parked_next = 1'b1;
                end

            PARK: begin
                state_next = CLAMPED;
                clamp_next = 1'b1;
            end

            CLAMPED: begin
                state_next = ASLEEP;
                sleep_next = 1'b1;
            end

            ASLEEP:
                if (op != OP_SLEEP) begin
                    state_next = BOOST;
                    sleep_next = 1'b0;
                    boost_next = 1'b1;
                end

            BOOST: begin
                clamp_next  = 1'b0;
                parked_next = 1'b0;
                if (WAKE_CYCLES > 2) begin
                    state_next = SETTLE;
                    count_next = COUNT_WIDTH'(WAKE_CYCLES - 3);
                end else begin
                    state_next = RUN;
                    busy_next  = 1'b0;
                end
            end

            SETTLE:
                if (count == '0) begin
                    state_next = RUN;
                    busy_next  = 1'b0;
                end else begin
                    count_next = count - 1'b1;
                end

            // Unused codes enter sleep, whose wake restores every output
            default: begin
                state_next  = PARK;
                busy_next   = 1'b1;
                parked_next = 1'b1;
            end
        endcase
    end

    always_ff @(posedge clk or negedge awake)
        if (!awake) begin
            state      <= RUN;
            busy       <= 1'b0;
            parked     <= 1'b0;
            clamp      <= 1'b0;
            sleep      <= 1'b0;
            wake_boost <= 1'b0;
            count      <= '0;
        end else begin
            state      <= state_next;
            busy       <= busy_next;
            parked     <= parked_next;
            clamp      <= clamp_next;
            sleep      <= sleep_next;
            wake_boost <= boost_next;
            count      <= count_next;
        end

    // hold falls half a cycle after ready rises at the end of wake, so the
    // sense latches are out of hold before the first search pulse.
    always_ff @(negedge clk or negedge awake)
        if (!awake) busy_late <= 1'b0;
        else        busy_late <= busy;

    // =========================================================================
    // Write and search datapath
    // =========================================================================

    logic take_write, take_search;
    logic search_launch, search_return;
    logic write_launch, write_return;

    assign take_write  = ready & (op == OP_WRITE);
    assign take_search = ready & (op == OP_SEARCH);

    always_ff @(posedge clk or negedge awake)
        if (!awake) begin
            a             <= '0;
            d             <= '0;
            we            <= 1'b0;
            k             <= '0;
            search_launch <= 1'b0;
            write_return  <= 1'b0;
        end else begin
            we           <= take_write;
            write_return <= write_launch;
            if (take_write) begin
                a <= addr;
                d <= wdata;
            end
            if (take_search) begin
                k             <= key;
                search_launch <= ~search_launch;
            end
        end

    always_ff @(negedge clk or negedge awake)
        if (!awake) begin
            search_return <= 1'b0;
            write_launch  <= 1'b0;
        end else begin
            search_return <= search_launch;
            write_launch  <= write_launch ^ we;
        end

    // Each pulse is the XOR of a toggle and its copy from the opposite clock
    // edge. Only one input moves at a time, so neither output can glitch.
    assign search = awake & (search_launch ^ search_return);
    assign wl_en  = awake & (write_launch ^ write_return);

endmodule
