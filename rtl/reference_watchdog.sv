// ---------------------------------------------------------------------------
// reference_watchdog.sv: lost-reference flag clocked by div_main
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module reference_watchdog #(
    parameter int QUIET = 4
) (
    input  logic       div_main,
    input  logic       reset_n,
    input  logic [1:0] reference_gray,
    input  logic       acknowledge,
    output logic       lost
);

    logic [1:0] capture;
    logic [1:0] stable;
    logic [1:0] previous;
    logic [2:0] quiet;
    logic       acknowledge_sync;
    logic       moved;

    bit_synchronizer acknowledge_synchronizer (
        .clock      (div_main),
        .reset_n    (reset_n),
        .level      (acknowledge),
        .level_sync (acknowledge_sync)
    );

    // A two-bit Gray count of reference edges moves between any two feedback
    // edges while the feedback runs faster than a quarter of the reference,
    // which band search never goes below.
    assign moved = stable != previous;

    // The flag holds until the reference domain has seen it and answered, so
    // a reference that returns quickly still restarts band search.
    always_ff @(posedge div_main or negedge reset_n)
        if (!reset_n) begin
            capture  <= '0;
            stable   <= '0;
            previous <= '0;
            quiet    <= '0;
            lost     <= 1'b0;
        end else begin
            capture  <= reference_gray;
            stable   <= capture;
            previous <= stable;
            if (moved)
                quiet <= '0;
            else if (quiet != 3'(QUIET))
                quiet <= quiet + 1'b1;

            if (!moved && quiet == 3'(QUIET - 1))
                lost <= 1'b1;
            else if (moved && acknowledge_sync)
                lost <= 1'b0;
        end

endmodule
