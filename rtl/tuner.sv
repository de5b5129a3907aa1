// -----------------------------------------------------------------------------
// tuner.sv -- successive-approximation search of the filter code
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tuner #(
    parameter int WAIT_CYCLES   = 100,
    parameter int SETTLE_CYCLES = 60,
    parameter int N             = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       auto,
    input  logic       ready,
    input  logic       cmp,
    input  logic [3:0] t,
    output logic [4:0] q,
    output logic [4:0] m,
    output logic       mrst,
    output logic       men,
    output logic       strobe,
    output logic       done,
    output logic       sat
);

    localparam int LONGEST    = (WAIT_CYCLES > SETTLE_CYCLES) ? ((WAIT_CYCLES > N) ? WAIT_CYCLES : N)
                                                              : ((SETTLE_CYCLES > N) ? SETTLE_CYCLES : N);
    localparam int COUNT_BITS = (LONGEST > 1) ? $clog2(LONGEST) : 1;

    typedef enum logic [2:0] {
        IDLE,
        WAIT,
        SETTLE,
        INTEGRATE,
        DECIDE,
        HELD
    } state_t;

    // -------------------------------------------------------------------------
    // Clock gate
    // -------------------------------------------------------------------------

    // The enable is latched while clk is low, so the gated clock cannot be cut
    // short. Every register below runs on it, and none sees an edge once done
    // is set, until a reset clears done.
    logic gate_open;
    logic gated_clock;

    always_latch begin
        if (!clk) gate_open = !done;
    end

    assign gated_clock = clk & gate_open;

    // -------------------------------------------------------------------------
    // Start synchroniser
    // -------------------------------------------------------------------------

    // rst_n, auto and the bias's ready clear both stages at once and release
    // them two clock edges after the last of them rises.
    logic       start_n;
    logic [1:0] start_sync;
    logic       running;

    assign start_n = rst_n & auto & ready;

    always_ff @(posedge gated_clock or negedge start_n) begin
        if (!start_n) start_sync <= 2'b00;
        else          start_sync <= {start_sync[0], 1'b1};
    end

    assign running = start_sync[1];

    // -------------------------------------------------------------------------
    // Search
    // -------------------------------------------------------------------------

    state_t                state;
    logic [COUNT_BITS-1:0] count;
    logic [4:0]            code;
    logic [4:0]            trial_bit;
    logic                  trying;
    logic [4:0]            decided;

    assign decided = cmp ? (code & ~trial_bit) : code;

    always_ff @(posedge gated_clock or negedge running) begin
        if (!running) begin
            state     <= IDLE;
            count     <= '0;
            code      <= '0;
            trial_bit <= '0;
            trying    <= 1'b0;
            men       <= 1'b0;
            mrst      <= 1'b1;
            strobe    <= 1'b0;
            done      <= 1'b0;
            sat       <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    men   <= 1'b1;
                    count <= COUNT_BITS'(WAIT_CYCLES - 1);
                    state <= WAIT;
                end

                WAIT: begin
                    if (count == '0) begin
                        code      <= 5'b10000;
                        trial_bit <= 5'b10000;
                        trying    <= 1'b1;
                        count     <= COUNT_BITS'(SETTLE_CYCLES - 1);
                        state     <= SETTLE;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                SETTLE: begin
                    if (count == '0) begin
                        mrst  <= 1'b0;
                        count <= COUNT_BITS'(N - 1);
                        state <= INTEGRATE;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                INTEGRATE: begin
                    if (count == '0) begin
                        strobe <= 1'b1;
                        state  <= DECIDE;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                // cmp = 1: the master is fast, so the trial bit is dropped
                DECIDE: begin
                    strobe <= 1'b0;
                    mrst   <= 1'b1;
                    if (trial_bit[0]) begin
                        code  <= decided;
                        men   <= 1'b0;
                        done  <= 1'b1;
                        sat   <= (decided == 5'd0) || (decided == 5'd31);
                        state <= HELD;
                    end else begin
                        code      <= decided | (trial_bit >> 1);
                        trial_bit <= trial_bit >> 1;
                        count     <= COUNT_BITS'(SETTLE_CYCLES - 1);
                        state     <= SETTLE;
                    end
                end

                default: ;
            endcase
        end
    end

    // -------------------------------------------------------------------------
    // Codes
    // -------------------------------------------------------------------------

    assign m = trying ? code : {t, 1'b0};
    assign q = done   ? code : {t, 1'b0};

endmodule
