// Coetherm offset calibration: one trim code for each comparator swap state, then their mean
//
// At en (or a rising recal) the channel is held at code 128 with e1 routed to both amplifier
// phases (cal). After the settle cycles an 8-bit search runs in each swap state, so that the
// comparator's own offset enters the two codes with opposite signs. A short fine phase then
// alternates the states, nudging each state's code by one step towards its threshold, and the
// rounded mean of both codes over the fine phase is held. trim_force overrides the code and the
// input routing at the outputs only, and the sequence waits while the channel sees a forced code.

// One-nanosecond precision: ngspice can step back by less than a tick without upsetting the shim.
`timescale 1ns / 1ns

module coetherm_cal #(
    parameter int SETTLE_CYCLES  = 4,
    parameter int FINE_DECISIONS = 4
) (
    input  logic       clk,
    input  logic       en,
    input  logic       recal,
    input  logic       dec,
    input  logic       trim_force,
    input  logic [7:0] trim_value,
    output logic [7:0] trim,
    output logic       swap,
    output logic       cal,
    output logic       ready,
    output logic       sat
);

    localparam logic [7:0] MID_CODE = 8'd128;

    // the mean divides by a shift
    localparam int MEAN_SHIFT = $clog2(2 * FINE_DECISIONS);
    initial assert (2 * FINE_DECISIONS == 1 << MEAN_SHIFT);

    typedef enum logic [2:0] {SETTLE, SEARCH, FINE, VERIFY, DONE} phase_t;

    // en release synchroniser, cleared at once by en low
    logic [1:0] en_sync;
    logic       rst_n;

    always_ff @(posedge clk or negedge en)
        if (!en) en_sync <= 2'b00;
        else     en_sync <= {en_sync[0], 1'b1};

    assign rst_n = en_sync[1];

    // recal synchroniser and edge
    logic [2:0] recal_sync;
    logic       restart;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) recal_sync <= 3'b000;
        else        recal_sync <= {recal_sync[1:0], recal};

    assign restart = recal_sync[1] & ~recal_sync[2];

    // state
    phase_t     phase, phase_next;
    logic [2:0] count, count_next;
    logic [7:0] trial, trial_next;
    logic [7:0] code0, code0_next;
    logic [7:0] code1, code1_next;
    logic [7:0] held, held_next;
    logic [10:0] total, total_next;
    logic       state, state_next;
    logic       forced;

    // dec = 1 means out > vcm, or out < vcm with the inputs swapped
    logic       too_high;
    logic [7:0] current;
    logic [7:0] other;
    logic [7:0] kept;
    logic [7:0] nudged;
    logic [7:0] shown;

    assign too_high = dec ^ state;
    assign current  = state ? code1 : code0;
    assign other    = state ? code0 : code1;
    assign kept     = too_high ? (current & ~trial) : current;

    always_comb
        if (too_high) nudged = (current == 8'd0)   ? 8'd0   : current - 8'd1;
        else          nudged = (current == 8'd255) ? 8'd255 : current + 8'd1;

    always_comb begin
        phase_next   = phase;
        count_next   = count;
        trial_next   = trial;
        code0_next   = code0;
        code1_next   = code1;
        held_next    = held;
        total_next   = total;
        state_next   = state;

        if (restart) begin
            phase_next   = SETTLE;
            count_next   = '0;
            trial_next   = MID_CODE;
            code0_next   = MID_CODE;
            code1_next   = MID_CODE;
            total_next   = '0;
            state_next   = 1'b0;
        end else if (!forced)
            // a decision taken on a forced code is not used
            case (phase)
                SETTLE:
                    if (count == 3'(SETTLE_CYCLES - 1)) begin
                        phase_next = SEARCH;
                        count_next = '0;
                    end else
                        count_next = count + 3'd1;

                SEARCH:
                    if (!trial[0]) begin
                        trial_next = trial >> 1;
                        if (state) code1_next = kept | (trial >> 1);
                        else       code0_next = kept | (trial >> 1);
                    end else if (!state) begin
                        code0_next = kept;
                        trial_next = MID_CODE;
                        state_next = 1'b1;
                    end else begin
                        code1_next = kept;
                        state_next = 1'b0;
                        phase_next = FINE;
                    end

                FINE: begin
                    if (state) code1_next = nudged;
                    else       code0_next = nudged;
                    total_next = total + 11'(nudged) + 11'(other);
                    state_next = ~state;
                    if (count == 3'(FINE_DECISIONS - 1)) begin
                        held_next  = 8'((total_next + 11'(1 << (MEAN_SHIFT - 1))) >> MEAN_SHIFT);
                        phase_next = VERIFY;
                    end else
                        count_next = count + 3'd1;
                end

                VERIFY:
                    phase_next = DONE;

                DONE: ;

                default:
                    phase_next = SETTLE;
            endcase
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase   <= SETTLE;
            count   <= '0;
            trial   <= MID_CODE;
            code0   <= MID_CODE;
            code1   <= MID_CODE;
            held    <= MID_CODE;
            total   <= '0;
            state   <= 1'b0;
            forced  <= 1'b0;
        end else begin
            phase   <= phase_next;
            count   <= count_next;
            trial   <= trial_next;
            code0   <= code0_next;
            code1   <= code1_next;
            held    <= held_next;
            total   <= total_next;
            state   <= state_next;
            forced  <= trim_force;
        end

    // code on the DAC for the next decision
    always_comb
        if (phase_next == VERIFY || phase_next == DONE) shown = held_next;
        else if (phase_next == SETTLE)                  shown = MID_CODE;
        else if (state_next)                            shown = code1_next;
        else                                            shown = code0_next;

    // registered outputs, so that they move only at the clock edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            trim  <= MID_CODE;
            swap  <= 1'b0;
            cal   <= 1'b1;
            ready <= 1'b0;
            sat   <= 1'b0;
        end else begin
            trim  <= trim_force ? trim_value : shown;
            swap  <= state_next;
            cal   <= trim_force || phase_next != DONE;
            ready <= phase_next == DONE;
            sat   <= phase_next == DONE && (held_next == 8'd0 || held_next == 8'd255
                     || code0_next == 8'd0 || code0_next == 8'd255
                     || code1_next == 8'd0 || code1_next == 8'd255);
        end

endmodule
