// ---------------------------------------------------------------------------
// bit_synchronizer.sv: two-flop synchronizer for a level
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module bit_synchronizer (
    input  logic clock,
    input  logic reset_n,
    input  logic level,
    output logic level_sync
);

    logic capture;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            capture    <= 1'b0;
            level_sync <= 1'b0;
        end else begin
            capture    <= level;
            level_sync <= capture;
        end

endmodule
