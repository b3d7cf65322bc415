// ---------------------------------------------------------------------------
// feedback_counter.sv: Gray-coded div_main edge counter
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module feedback_counter #(
    parameter int WIDTH = 9
) (
    input  logic             div_main,
    input  logic             reset_n,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;

    assign count_next = count + 1'b1;

    // Only the Gray register crosses into the reference domain, so one bit
    // changes for each edge and a read mid-change is off by one count at most.
    always_ff @(posedge div_main or negedge reset_n)
        if (!reset_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= count_next;
            gray  <= count_next ^ (count_next >> 1);
        end

endmodule
