// ---------------------------------------------------------------------------
// decision_synchronizer.sv: two-flop synchronizer for the sampler decision
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module decision_synchronizer (
    input  logic clock,
    input  logic reset_n,
    input  logic late,
    output logic late_sync,
    output logic late_valid
);

    // The first flop must stay the decision's only load, so a decision that
    // changes at the clock edge is resolved once and never read differently
    // by two accumulator bits.
    (* keep *) logic capture;
    logic            filled;

    // late_valid rises with the first decision sampled after reset, and the
    // accumulator holds until then.
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            capture    <= 1'b0;
            filled     <= 1'b0;
            late_sync  <= 1'b0;
            late_valid <= 1'b0;
        end else begin
            capture    <= late;
            filled     <= 1'b1;
            late_sync  <= capture;
            late_valid <= filled;
        end

endmodule
