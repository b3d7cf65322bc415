// ---------------------------------------------------------------------------
// reset_synchronizer.sv: asynchronous assert, clocked release of reset
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module reset_synchronizer (
    input  logic clock,
    input  logic reset_in_n,
    output logic reset_out_n
);

    logic stage;

    always_ff @(posedge clock or negedge reset_in_n)
        if (!reset_in_n) begin
            stage       <= 1'b0;
            reset_out_n <= 1'b0;
        end else begin
            stage       <= 1'b1;
            reset_out_n <= stage;
        end

endmodule
