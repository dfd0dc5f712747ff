// trim_fsm: the production trim's binary search on the comparator's decision.
//
// The tester forces VOUT = 1.800 V with the loop open (TEST high). For each bit, MSB first, the search
//   1. applies code 0 for ZERO_CYCLES clocks: FB sits above the comparator's trip, so its output resets low;
//   2. applies the trial code (kept bits | the bit under test) for WAIT_CYCLES clocks, so FB falls onto the
//      trial set point and the comparator is always approached from the same side (one-side protocol);
//   3. samples CMP (two-flop synchronised): high means FB is below the falling trip, i.e. the trial code's set
//      point is above the forced VOUT, so the bit is cleared; low keeps it.
// After five decisions `code` holds the highest code whose falling trip lies at or below the forced VOUT
// (the code nearest 1.800 V is that one or the next), and `done` rises. The sixth (spare) decision of the
// trim budget is not spent. `decisions` counts the samples taken since reset.
//
// Timing: WAIT_CYCLES counts from the trial code's first clock; the sample uses CMP as it was two clocks
// earlier (synchroniser), so the comparator gets (WAIT_CYCLES - 2) clock periods to settle: 22 at 1 MHz
// gives 20 us. rst is active high and asynchronous (asserted at any time, released on the clock by the
// caller); every output is defined while rst is high. start is sampled on the rising clock edge in IDLE.
`timescale 1ns / 1ps

module trim_fsm #(
    parameter int ZERO_CYCLES = 8,   // code 0 before each trial: the TRIM receivers swing in up to ~3 us, then
                                     // the comparator resets (delay <= 0.2 us)
    parameter int WAIT_CYCLES = 22   // trial code before the sample: >= 20 us settled at a 1 MHz clock
) (
    input  logic       clk,
    input  logic       rst,          // active high, asynchronous
    input  logic       start,        // high (one clock or more) in IDLE starts the search
    input  logic       cmp,          // CMP pin: high = FB below the falling trip (code too high)
    output logic [4:0] code,         // TRIM4..TRIM0: trial or final code
    output logic       done,         // final code valid on `code`, ready for fusing
    output logic [2:0] decisions     // CMP samples taken since reset (5 when done)
);

    typedef enum logic [1:0] {IDLE, ZERO, TRIAL, DONE} state_t;

    state_t     state;
    logic [4:0] kept;                // bits decided so far
    logic [4:0] bit_mask;            // the bit under test (one-hot), 0 after the LSB
    logic [4:0] count;               // clocks spent in ZERO or TRIAL
    logic [1:0] cmp_sync;            // two-flop synchroniser: CMP comes from the VOUT-supplied buffer

    always_ff @(posedge clk or posedge rst) begin
        if (rst) cmp_sync <= 2'b00;
        else     cmp_sync <= {cmp_sync[0], cmp};
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            state     <= IDLE;
            kept      <= 5'd0;
            bit_mask  <= 5'b10000;
            count     <= 5'd0;
            decisions <= 3'd0;
        end else begin
            case (state)
                IDLE: if (start) begin
                    state    <= ZERO;
                    kept     <= 5'd0;
                    bit_mask <= 5'b10000;
                    count    <= 5'd0;
                end
                ZERO: if (count == 5'(ZERO_CYCLES - 1)) begin
                    state <= TRIAL;
                    count <= 5'd0;
                end else begin
                    count <= count + 5'd1;
                end
                TRIAL: if (count == 5'(WAIT_CYCLES - 1)) begin
                    // cmp high: the trial set point is above the forced VOUT, drop the bit
                    if (!cmp_sync[1]) kept <= kept | bit_mask;
                    decisions <= decisions + 3'd1;
                    bit_mask  <= bit_mask >> 1;
                    count     <= 5'd0;
                    if (bit_mask == 5'b00001) state <= DONE;
                    else                      state <= ZERO;
                end else begin
                    count <= count + 5'd1;
                end
                DONE: ;                   // hold until reset
                default: state <= IDLE;
            endcase
        end
    end

    always_comb begin
        case (state)
            ZERO:    code = 5'd0;
            TRIAL:   code = kept | bit_mask;
            default: code = kept;
        endcase
    end

    assign done = (state == DONE);

endmodule
