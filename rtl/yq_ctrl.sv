// Range and hold sequencer of the yamquad oscillator.

module yq_ctrl #(
    parameter int OPEN_CLOCKS = 2  // clocks with every range switch open on a range change
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       agc_en,
    input  logic [1:0] range_sel,
    output logic [3:0] rsel,
    output logic       hold,
    output logic       agc_on
);

    localparam int COUNT_WIDTH = $clog2(OPEN_CLOCKS + 1);

    typedef enum logic [1:0] {
        STANDBY,
        OPEN,
        RUN
    } state_t;

    logic [1:0]             reset_chain;
    logic                   reset_n;
    logic [1:0]             ready_chain;
    logic                   ready;
    logic [1:0]             en_chain;
    logic [1:0]             agc_chain;
    logic [1:0]             range_chain [2];
    logic                   en_sync;
    logic                   agc_sync;
    logic [1:0]             range_sync;
    logic [1:0]             range_applied;
    logic                   changed;
    state_t                 state;
    logic [COUNT_WIDTH-1:0] count;
    logic [3:0]             rsel_q;
    logic                   hold_q;

    function automatic logic [3:0] one_hot(input logic [1:0] code);
        one_hot = 4'b0001 << code;
    endfunction

    // RESET SYNCHRONIZER
    // Reset asserts at once and is released on the clock, so that no flop sees a
    // release close to an edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_chain <= 2'b00;
        else        reset_chain <= {reset_chain[0], 1'b1};
    end

    assign reset_n = reset_chain[1];

    // INPUT SYNCHRONIZERS
    // ready marks the first clock at which the synchronizers hold sampled pins and not their
    // reset values, so an EN raised just after reset never selects range 00 on the way.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            ready_chain    <= 2'b00;
            en_chain       <= 2'b00;
            agc_chain      <= 2'b00;
            range_chain[0] <= 2'b00;
            range_chain[1] <= 2'b00;
        end else begin
            ready_chain    <= {ready_chain[0], 1'b1};
            en_chain       <= {en_chain[0], en};
            agc_chain      <= {agc_chain[0], agc_en};
            range_chain[0] <= range_sel;
            range_chain[1] <= range_chain[0];
        end
    end

    assign ready      = ready_chain[1];
    assign en_sync    = en_chain[1];
    assign agc_sync   = agc_chain[1];
    assign range_sync = range_chain[1];

    // A range code that settles over two clocks is seen as two changes, and the
    // second one restarts the open phase with the final code.
    assign changed = (range_sync != range_applied) || (agc_sync != agc_on);

    // SEQUENCER
    // The core's hold after a start or a range change is timed in the circuit by a copy of
    // I_B, so the sequencer only opens the range switches and drops the hold request.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state         <= STANDBY;
            count         <= '0;
            range_applied <= 2'b00;
            rsel_q        <= 4'b0000;
            hold_q        <= 1'b1;
            agc_on        <= 1'b0;
        end else begin
            agc_on <= agc_sync;

            if (!en_sync) begin
                // Standby keeps the synchronized range ready for the EN edge.
                state         <= STANDBY;
                count         <= '0;
                range_applied <= range_sync;
                rsel_q        <= ready ? one_hot(range_sync) : 4'b0000;
                hold_q        <= !ready;
            end else if (state == STANDBY) begin
                // EN was already high when the synchronizers filled.
                state         <= RUN;
                range_applied <= range_sync;
                rsel_q        <= one_hot(range_sync);
                hold_q        <= 1'b0;
            end else if (changed) begin
                state         <= OPEN;
                count         <= COUNT_WIDTH'(OPEN_CLOCKS - 1);
                range_applied <= range_sync;
                rsel_q        <= 4'b0000;
                hold_q        <= 1'b1;
            end else if (state == OPEN) begin
                if (count == '0) begin
                    state  <= RUN;
                    rsel_q <= one_hot(range_applied);
                    hold_q <= 1'b0;
                end else begin
                    count <= count - 1'b1;
                end
            end
        end
    end

    // ENABLE PATH
    // EN gates the outputs directly, so the bias starts at the EN edge instead of two
    // synchronizer clocks and a state step later. The gated bits are registered, so only
    // EN's own edges reach the pins.
    assign rsel = en ? rsel_q : 4'b0000;
    assign hold = !en || hold_q;

endmodule
