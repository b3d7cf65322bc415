// ---------------------------------------------------------------------------
// duty_search.sv: duty-code search and service on the duty detector
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module duty_search #(
    // 32 cycles (640 ns) a decision: a step of the whole code range settles
    // to a tenth of a code through the detector's filters, whose slowest time
    // constant is built at 100 ns or less, with the synchronizer's two cycles
    // and the latch's own within the slot.
    parameter int DECISION_CYCLES = 32
) (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       lock,
    input  logic       band_search,
    input  logic       slow,
    input  logic       write,
    input  logic [7:0] write_data,
    output logic [4:0] duty,
    output logic       swap,
    output logic [7:0] status
);

    localparam logic [4:0] MID_CODE = 5'd16;
    localparam logic [4:0] TOP_CODE = 5'd31;

    // modes
    localparam logic [1:0] HOLD    = 2'd0;
    localparam logic [1:0] SEARCH  = 2'd1;
    localparam logic [1:0] SERVICE = 2'd2;
    localparam logic [1:0] MANUAL  = 2'd3;

    logic [1:0] mode;
    logic [5:0] timer;
    logic [2:0] bit_index;
    logic [4:0] straight_trial;
    logic [4:0] swapped_trial;
    logic [4:0] code;
    logic [4:0] duty_select;
    logic [6:0] threshold_sum;
    logic       slow_sync;
    logic       low;
    logic       straight_low;
    logic       armed;
    logic       rail;
    logic       decide;

    // ------------------------------------------------------------- decision
    bit_synchronizer slow_synchronizer (
        .clock      (clock),
        .reset_n    (reset_n),
        .level      (slow),
        .level_sync (slow_sync)
    );

    // With swap set, the detector's latch sees its inputs crossed and reports
    // a duty above 50% as slow, so every decision is turned back to one sense.
    assign low    = slow_sync ^ swap;
    assign decide = timer == 6'(DECISION_CYCLES - 1);

    // The floors of the two searches sit half a code low on average each, so
    // their mean is raised by half a code before it is rounded.
    assign threshold_sum = {2'b0, straight_trial} + {2'b0, swapped_trial} + 7'd2;

    // ------------------------------------------------------------- outputs
    always_comb
        case (mode)
            SEARCH:  duty_select = swap ? swapped_trial : straight_trial;
            default: duty_select = code;
        endcase

    // The corrector's lines come straight from flops, so a change of mode or
    // swap never glitches a clock edge; the cycle of delay is inside the slot.
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            duty <= MID_CODE;
        else
            duty <= duty_select;

    assign status = {mode == SEARCH, mode == MANUAL, rail, code};

    // ------------------------------------------------------------- sequence
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            mode           <= HOLD;
            timer          <= '0;
            bit_index      <= 3'd4;
            straight_trial <= MID_CODE;
            swapped_trial  <= MID_CODE;
            code           <= MID_CODE;
            straight_low   <= 1'b0;
            swap           <= 1'b0;
            armed          <= 1'b1;
            rail           <= 1'b0;
        end else begin
            if (band_search)
                armed <= 1'b1;

            if (write) begin
                code  <= write_data[4:0];
                rail  <= 1'b0;
                armed <= 1'b0;
                timer <= '0;
                swap  <= 1'b0;
                mode  <= write_data[6] ? MANUAL : (lock ? SERVICE : HOLD);
            end else
                case (mode)
                    HOLD:
                        if (lock) begin
                            timer <= '0;
                            swap  <= 1'b0;
                            if (armed) begin
                                mode           <= SEARCH;
                                armed          <= 1'b0;
                                rail           <= 1'b0;
                                bit_index      <= 3'd4;
                                straight_trial <= MID_CODE;
                                swapped_trial  <= MID_CODE;
                            end else
                                mode <= SERVICE;
                        end

                    // two binary searches, one on straight and one on swapped
                    // decisions, taken in turn, each over its own trial code
                    SEARCH:
                        if (!lock) begin
                            mode  <= HOLD;
                            armed <= 1'b1;
                        end else begin
                            timer <= decide ? '0 : timer + 1'b1;
                            if (decide) begin
                                swap <= !swap;
                                if (!swap) begin
                                    straight_trial[bit_index] <= low;
                                    if (bit_index != 3'd0)
                                        straight_trial[bit_index - 1'b1] <= 1'b1;
                                end else begin
                                    swapped_trial[bit_index] <= low;
                                    if (bit_index != 3'd0) begin
                                        swapped_trial[bit_index - 1'b1] <= 1'b1;
                                        bit_index <= bit_index - 1'b1;
                                    end else begin
                                        code <= threshold_sum[6:1] > 6'(TOP_CODE) ? TOP_CODE
                                                                                   : threshold_sum[5:1];
                                        mode <= SERVICE;
                                    end
                                end
                            end
                        end

                    // one step for a pair that agrees; a pair that disagrees
                    // lies inside the latch's offset band and holds
                    SERVICE:
                        if (!lock)
                            mode <= HOLD;
                        else begin
                            timer <= decide ? '0 : timer + 1'b1;
                            if (decide) begin
                                swap <= !swap;
                                if (!swap)
                                    straight_low <= low;
                                else if (straight_low == low) begin
                                    rail <= low ? code == TOP_CODE : code == 5'd0;
                                    if (low && code != TOP_CODE)
                                        code <= code + 1'b1;
                                    else if (!low && code != 5'd0)
                                        code <= code - 1'b1;
                                end else
                                    rail <= 1'b0;
                            end
                        end

                    default: ;
                endcase
        end

endmodule
