// ---------------------------------------------------------------------------
// nevlock_cosim.sv: one-vector wrapper of the core for d_cosim
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module nevlock_cosim #(
    parameter logic [17:0] START = 18'h20000
) (
    input  logic [23:0] inputs,
    output logic [15:0] outputs
);

    // The first bit of a d_cosim port vector is the Verilog MSB.
    nevlock_core #(.START(START)) core (
        .clk_logic    (inputs[23]),
        .rst_n        (inputs[22]),
        .late         (inputs[21]),
        .gain         (inputs[20:19]),
        .preset_load  (inputs[18]),
        .preset_value (inputs[17:0]),
        .code         (outputs[15:8]),
        .sub          (outputs[7:0])
    );

endmodule
