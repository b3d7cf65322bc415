// ---------------------------------------------------------------------------
// nevlock_logic.sv: sequencer, counters, watchdog, registers, duty and core
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module nevlock_logic #(
    // 2 us, since the DAC's control current is still up to 2.6% off 1 us after
    // release, while the bias filter's cap and the cell reference settle
    parameter int RESET_CYCLES = 100
) (
    input  logic       clk_logic,
    input  logic       rst_n,
    input  logic       late,
    input  logic       in_window,
    input  logic       div_main,
    input  logic       slow,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic [7:0] code,
    output logic [7:0] sub,
    output logic [2:0] band,
    output logic [3:0] ndiv,
    output logic       acq,
    output logic       lock,
    output logic       cal_fail,
    output logic [4:0] duty,
    output logic       duty_swap
);

    // the sequencer's band search state
    localparam logic [2:0] BAND_SEARCH = 3'd1;

    logic        reset_n;
    logic        feedback_reset_n;
    logic [8:0]  feedback_gray;
    logic [8:0]  feedback_count;
    logic [1:0]  reference_count;
    logic [1:0]  reference_gray;
    logic        watchdog_lost;
    logic        reference_lost;
    logic        acknowledge;
    logic        in_window_sync;
    logic        ndiv_change;
    logic [2:0]  state;
    logic [1:0]  gain;
    logic        preset_load;
    logic [17:0] preset_value;
    logic        locked;
    logic        ref_lost;
    logic        duty_write;
    logic [7:0]  duty_status;

    // ------------------------------------------------------------- resets
    reset_synchronizer reference_reset (
        .clock       (clk_logic),
        .reset_in_n  (rst_n),
        .reset_out_n (reset_n)
    );

    reset_synchronizer feedback_reset (
        .clock       (div_main),
        .reset_in_n  (rst_n),
        .reset_out_n (feedback_reset_n)
    );

    // ------------------------------------------------------------- feedback count
    feedback_counter counter (
        .div_main (div_main),
        .reset_n  (feedback_reset_n),
        .gray     (feedback_gray)
    );

    gray_synchronizer count_synchronizer (
        .clock   (clk_logic),
        .reset_n (reset_n),
        .gray    (feedback_gray),
        .binary  (feedback_count)
    );

    // ------------------------------------------------------------- reference watchdog
    always_ff @(posedge clk_logic or negedge reset_n)
        if (!reset_n)
            reference_count <= '0;
        else
            reference_count <= reference_count + 1'b1;

    always_ff @(posedge clk_logic or negedge reset_n)
        if (!reset_n)
            reference_gray <= '0;
        else
            reference_gray <= (reference_count + 1'b1) ^ ((reference_count + 1'b1) >> 1);

    reference_watchdog watchdog (
        .div_main       (div_main),
        .reset_n        (feedback_reset_n),
        .reference_gray (reference_gray),
        .acknowledge    (acknowledge),
        .lost           (watchdog_lost)
    );

    bit_synchronizer lost_synchronizer (
        .clock      (clk_logic),
        .reset_n    (reset_n),
        .level      (watchdog_lost),
        .level_sync (reference_lost)
    );

    // ------------------------------------------------------------- window
    bit_synchronizer window_synchronizer (
        .clock      (clk_logic),
        .reset_n    (reset_n),
        .level      (in_window),
        .level_sync (in_window_sync)
    );

    // ------------------------------------------------------------- registers
    register_block registers (
        .clock       (clk_logic),
        .reset_n     (reset_n),
        .reg_addr    (reg_addr),
        .reg_wdata   (reg_wdata),
        .reg_we      (reg_we),
        .reg_rdata   (reg_rdata),
        .ndiv        (ndiv),
        .ndiv_change (ndiv_change),
        .duty_write  (duty_write),
        .band        (band),
        .code        (code),
        .sub         (sub),
        .lock        (lock),
        .cal_fail    (cal_fail),
        .ref_lost    (ref_lost),
        .state       (state),
        .duty_status (duty_status)
    );

    // ------------------------------------------------------------- sequencer
    sequencer #(.RESET_CYCLES(RESET_CYCLES)) sequence_control (
        .clock          (clk_logic),
        .reset_n        (reset_n),
        .feedback_count (feedback_count),
        .in_window      (in_window_sync),
        .reference_lost (reference_lost),
        .ndiv_change    (ndiv_change),
        .code           (code),
        .cells          (sub[6:0]),
        .state          (state),
        .band           (band),
        .gain           (gain),
        .preset_load    (preset_load),
        .preset_value   (preset_value),
        .acq            (acq),
        .lock           (locked),
        .cal_fail       (cal_fail),
        .ref_lost       (ref_lost),
        .acknowledge    (acknowledge)
    );

    // The watchdog drops lock at once, since a stopped reference also stops
    // the sequencer's clock.
    assign lock = locked && !watchdog_lost;

    // ------------------------------------------------------------- duty code
    duty_search duty_control (
        .clock       (clk_logic),
        .reset_n     (reset_n),
        .lock        (locked),
        .band_search (state == BAND_SEARCH),
        .slow        (slow),
        .write       (duty_write),
        .write_data  (reg_wdata),
        .duty        (duty),
        .swap        (duty_swap),
        .status      (duty_status)
    );

    // ------------------------------------------------------------- integral path
    nevlock_core core (
        .clk_logic    (clk_logic),
        .rst_n        (rst_n),
        .late         (late),
        .gain         (gain),
        .preset_load  (preset_load),
        .preset_value (preset_value),
        .code         (code),
        .sub          (sub)
    );

endmodule
