// ---------------------------------------------------------------------------
// nevlock_core.sv: integral path logic from decision to DAC
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// START is the accumulator's value out of reset, midscale code 128.0 unless
// a simulation build sets it to begin a loop run at its preset code.
module nevlock_core #(
    parameter logic [17:0] START = 18'h20000
) (
    input  logic        clk_logic,
    input  logic        rst_n,
    input  logic        late,
    input  logic [1:0]  gain,
    input  logic        preset_load,
    input  logic [17:0] preset_value,
    output logic [7:0]  code,
    output logic [7:0]  sub
);

    logic        reset_n;
    logic        late_sync;
    logic        late_valid;
    logic [17:0] value_next;

    reset_synchronizer reset_sync (
        .clock       (clk_logic),
        .reset_in_n  (rst_n),
        .reset_out_n (reset_n)
    );

    decision_synchronizer decision_sync (
        .clock      (clk_logic),
        .reset_n    (reset_n),
        .late       (late),
        .late_sync  (late_sync),
        .late_valid (late_valid)
    );

    integral_accumulator #(.START(START)) accumulator (
        .clock        (clk_logic),
        .reset_n      (reset_n),
        .late         (late_sync),
        .late_valid   (late_valid),
        .gain         (gain),
        .preset_load  (preset_load),
        .preset_value (preset_value),
        .value_next   (value_next)
    );

    dac_driver #(.START(START)) driver (
        .clock      (clk_logic),
        .reset_n    (reset_n),
        .value_next (value_next),
        .code       (code),
        .sub        (sub)
    );

endmodule
