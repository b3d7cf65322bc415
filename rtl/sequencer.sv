// ---------------------------------------------------------------------------
// sequencer.sv: start-up, band search, preset, lock and rail moves
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module sequencer #(
    parameter int RESET_CYCLES  = 100,
    parameter int SETTLE_CYCLES = 8,
    parameter int TIMEOUT       = 1024
) (
    input  logic        clock,
    input  logic        reset_n,
    input  logic [8:0]  feedback_count,
    input  logic        in_window,
    input  logic        reference_lost,
    input  logic        ndiv_change,
    input  logic [7:0]  code,
    input  logic [6:0]  cells,
    output logic [2:0]  state,
    output logic [2:0]  band,
    output logic [1:0]  gain,
    output logic        preset_load,
    output logic [17:0] preset_value,
    output logic        acq,
    output logic        lock,
    output logic        cal_fail,
    output logic        ref_lost,
    output logic        acknowledge
);

    // states
    localparam logic [2:0] RESET       = 3'd0;
    localparam logic [2:0] BAND_SEARCH = 3'd1;
    localparam logic [2:0] PRESET      = 3'd2;
    localparam logic [2:0] ACQUIRE     = 3'd3;
    localparam logic [2:0] LOCKED      = 3'd4;
    localparam logic [2:0] REF_LOST    = 3'd5;
    localparam logic [2:0] FAILED      = 3'd6;

    // accumulator gains
    localparam logic [1:0] GAIN_ACQUIRE = 2'd0;
    localparam logic [1:0] GAIN_TRACK   = 2'd1;
    localparam logic [1:0] GAIN_LOCKED  = 2'd2;
    localparam logic [1:0] GAIN_HOLD    = 2'd3;

    // counting windows
    localparam int SEARCH_WINDOW = 64;
    localparam int PRESET_WINDOW = 128;
    localparam int LOCK_CYCLES   = 64;
    localparam int TRACK_CYCLES  = 64;
    localparam int RAIL_CYCLES   = 32;
    localparam int LOSS_MISSES   = 4;

    // Nearness is a ratio, since the bands are equal steps in frequency. With
    // 13% between band centres, a band-1 count up to 68 of 64 lies nearer the
    // target than band 0's, which band search never counts.
    localparam int NEAR_ABOVE    = 69;

    localparam logic [7:0] PRESET_LOW  = 8'd64;
    localparam logic [7:0] PRESET_HIGH = 8'd192;
    localparam logic [7:0] MID_CODE    = 8'd128;

    logic [10:0] timer;
    logic [1:0]  step;
    logic [8:0]  snapshot;
    logic [8:0]  window_count;
    logic [8:0]  below_count;
    logic        below_valid;
    logic [8:0]  above_count;
    logic [17:0] count_product;
    logic        above_valid;
    logic [8:0]  low_count;
    logic [9:0]  count_rise;
    logic [8:0]  target_gap;
    logic [7:0]  preset_code;
    logic [6:0]  lock_run;
    logic [6:0]  track_timer;
    logic [6:0]  misses;
    logic [7:0]  misses_next;
    logic [3:0]  miss_total;
    logic [5:0]  rail_run;
    logic        rail_high;
    logic        at_high;
    logic        at_low;
    logic        retried;
    logic        move_up;
    logic        move;

    // divider for the preset interpolation
    logic [15:0] dividend;
    logic [9:0]  divisor;
    logic [15:0] quotient;
    logic [9:0]  remainder;
    logic [10:0] trial;
    logic        negative;
    logic [4:0]  divide_bit;
    logic        dividing;

    // ------------------------------------------------------------- window count
    assign window_count  = feedback_count - snapshot;
    assign count_product = above_count * below_count;

    // ------------------------------------------------------------- rails
    // A code within an eighth of an LSB of either end counts as a rail.
    assign at_high = code == 8'hff && cells == 7'h7f;
    assign at_low  = code == 8'h00 && cells == 7'h00;

    // ------------------------------------------------------------- loss of lock
    assign misses_next = {misses, !in_window};
    always_comb begin
        miss_total = '0;
        for (int k = 0; k < 8; k++)
            miss_total = miss_total + 4'(misses_next[k]);
    end

    // ------------------------------------------------------------- rail or time-out
    assign move    = (state == ACQUIRE || state == LOCKED) &&
                     ((rail_run == 6'(RAIL_CYCLES - 1) && (at_high || at_low)) ||
                      (state == ACQUIRE && timer == 11'(TIMEOUT - 1)));
    assign move_up = (at_high || at_low) ? at_high : code[7];

    // ------------------------------------------------------------- gain
    always_comb
        case (state)
            ACQUIRE: gain = GAIN_ACQUIRE;
            LOCKED:  gain = track_timer != 7'(TRACK_CYCLES) ? GAIN_TRACK : GAIN_LOCKED;
            default: gain = GAIN_HOLD;
        endcase

    // ------------------------------------------------------------- interpolation
    assign count_rise = {1'b0, window_count} - {1'b0, low_count};
    assign target_gap = low_count > 9'(PRESET_WINDOW) ? low_count - 9'(PRESET_WINDOW)
                                                      : 9'(PRESET_WINDOW) - low_count;
    assign trial      = {remainder[9:0], dividend[15]} - {1'b0, divisor};

    assign preset_code = negative ? (quotient > 16'(PRESET_LOW) ? 8'd0 : PRESET_LOW - quotient[7:0])
                                  : (quotient > 16'(8'd255 - PRESET_LOW) ? 8'd255 : PRESET_LOW + quotient[7:0]);

    // ------------------------------------------------------------- sequence
    task automatic start_search();
        state       <= BAND_SEARCH;
        step        <= 2'd0;
        timer       <= '0;
        band        <= 3'b100;
        below_valid <= 1'b0;
        above_valid <= 1'b0;
        lock        <= 1'b0;
        acq         <= 1'b0;
        cal_fail    <= 1'b0;
        retried     <= 1'b0;
    endtask

    task automatic start_preset();
        state <= PRESET;
        step  <= 2'd0;
        timer <= '0;
        lock  <= 1'b0;
        acq   <= 1'b0;
    endtask

    task automatic start_acquire();
        state    <= ACQUIRE;
        timer    <= '0;
        lock_run <= '0;
        rail_run <= '0;
        lock     <= 1'b0;
        acq      <= 1'b1;
    endtask

    task automatic fail();
        state    <= FAILED;
        lock     <= 1'b0;
        acq      <= 1'b0;
        cal_fail <= 1'b1;
    endtask

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            state        <= RESET;
            step         <= '0;
            timer        <= '0;
            snapshot     <= '0;
            band         <= 3'b100;
            below_count  <= '0;
            below_valid  <= 1'b0;
            above_count  <= '0;
            above_valid  <= 1'b0;
            low_count    <= '0;
            preset_load  <= 1'b0;
            preset_value <= {MID_CODE, 10'd0};
            lock_run     <= '0;
            track_timer  <= '0;
            misses       <= '0;
            rail_run     <= '0;
            rail_high    <= 1'b0;
            retried      <= 1'b0;
            acq          <= 1'b0;
            lock         <= 1'b0;
            cal_fail     <= 1'b0;
            ref_lost     <= 1'b0;
            acknowledge  <= 1'b0;
            dividend     <= '0;
            divisor      <= '0;
            quotient     <= '0;
            remainder    <= '0;
            negative     <= 1'b0;
            divide_bit   <= '0;
            dividing     <= 1'b0;
        end else begin
            preset_load <= 1'b0;

            // rail run, counted in decisions at either end
            if ((state == ACQUIRE || state == LOCKED) && (at_high || at_low)) begin
                rail_high <= at_high;
                rail_run  <= (rail_high == at_high) ? rail_run + 1'b1 : 6'd1;
            end else
                rail_run <= '0;

            if (reference_lost) begin
                state       <= REF_LOST;
                lock        <= 1'b0;
                acq         <= 1'b0;
                ref_lost    <= 1'b1;
                acknowledge <= 1'b1;
            end else if (ndiv_change && state != RESET) begin
                start_search();
            end else
                case (state)
                    RESET:
                        if (timer == 11'(RESET_CYCLES - 1))
                            start_search();
                        else
                            timer <= timer + 1'b1;

                    // binary search over the band bits at mid-code
                    BAND_SEARCH: begin
                        preset_load  <= 1'b1;
                        preset_value <= {MID_CODE, 10'd0};
                        timer        <= timer + 1'b1;
                        if (timer == 11'(SETTLE_CYCLES))
                            snapshot <= feedback_count;
                        if (timer == 11'(SETTLE_CYCLES + SEARCH_WINDOW)) begin
                            timer <= '0;
                            step  <= step + 1'b1;
                            if (window_count < 9'(SEARCH_WINDOW)) begin
                                below_count <= window_count;
                                below_valid <= 1'b1;
                            end else begin
                                above_count <= window_count;
                                above_valid <= 1'b1;
                                band[2 - step] <= 1'b0;
                            end
                            if (step != 2'd2)
                                band[1 - step] <= 1'b1;
                        end
                        if (step == 2'd3) begin
                            if (above_valid && below_valid &&
                                count_product < 18'(SEARCH_WINDOW * SEARCH_WINDOW))
                                band <= band + 1'b1;
                            else if (above_valid && !below_valid && above_count < 9'(NEAR_ABOVE))
                                band <= 3'd1;
                            start_preset();
                        end
                    end

                    // two counts, then interpolation to the target count
                    PRESET: begin
                        preset_load  <= !dividing && step != 2'd2;
                        preset_value <= {step == 2'd0 ? PRESET_LOW : PRESET_HIGH, 10'd0};
                        if (step != 2'd2) begin
                            timer <= timer + 1'b1;
                            if (timer == 11'(SETTLE_CYCLES))
                                snapshot <= feedback_count;
                            if (timer == 11'(SETTLE_CYCLES + PRESET_WINDOW)) begin
                                timer <= '0;
                                step  <= step + 1'b1;
                                if (step == 2'd0)
                                    low_count <= window_count;
                                else begin
                                    // code offset from PRESET_LOW, rounded, is
                                    // 128 (target - low) / (high - low)
                                    negative   <= low_count > 9'(PRESET_WINDOW);
                                    dividend   <= (16'(target_gap) << 7) + 16'(count_rise[9] ? 9'd0 : count_rise[9:1]);
                                    divisor    <= count_rise;
                                    remainder  <= '0;
                                    quotient   <= '0;
                                    divide_bit <= '0;
                                    dividing   <= 1'b1;
                                end
                            end
                        end else if (dividing) begin
                            // A band that gives no more edges at the higher code
                            // cannot be interpolated and takes mid-code.
                            if (divisor[9] || divisor == '0) begin
                                dividing <= 1'b0;
                                negative <= 1'b0;
                                quotient <= 16'(MID_CODE - PRESET_LOW);
                            end else begin
                                dividend   <= dividend << 1;
                                remainder  <= trial[10] ? {remainder[8:0], dividend[15]} : trial[9:0];
                                quotient   <= {quotient[14:0], !trial[10]};
                                divide_bit <= divide_bit + 1'b1;
                                if (divide_bit == 5'd15)
                                    dividing <= 1'b0;
                            end
                        end else begin
                            preset_load  <= 1'b1;
                            preset_value <= {preset_code, 10'h200};
                            start_acquire();
                        end
                    end

                    ACQUIRE: begin
                        timer    <= timer + 1'b1;
                        lock_run <= in_window ? lock_run + 1'b1 : '0;
                        if (move) begin
                            if ((move_up && band == 3'd7) || (!move_up && band == 3'd0) || retried)
                                fail();
                            else begin
                                band    <= move_up ? band + 1'b1 : band - 1'b1;
                                retried <= 1'b1;
                                start_preset();
                            end
                        end else if (in_window && lock_run == 7'(LOCK_CYCLES - 1)) begin
                            state       <= LOCKED;
                            lock        <= 1'b1;
                            acq         <= 1'b0;
                            retried     <= 1'b0;
                            ref_lost    <= 1'b0;
                            track_timer <= '0;
                            misses      <= '0;
                        end
                    end

                    LOCKED: begin
                        misses <= misses_next[6:0];
                        if (track_timer != 7'(TRACK_CYCLES))
                            track_timer <= track_timer + 1'b1;
                        if (move) begin
                            if ((move_up && band == 3'd7) || (!move_up && band == 3'd0))
                                fail();
                            else begin
                                band    <= move_up ? band + 1'b1 : band - 1'b1;
                                retried <= 1'b1;
                                start_preset();
                            end
                        end else if (miss_total >= 4'(LOSS_MISSES))
                            start_acquire();
                    end

                    REF_LOST: begin
                        acknowledge <= 1'b0;
                        start_search();
                    end

                    default: ;
                endcase
        end

endmodule
