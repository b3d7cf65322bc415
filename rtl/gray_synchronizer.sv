// ---------------------------------------------------------------------------
// gray_synchronizer.sv: two-flop capture of a Gray count, to binary
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module gray_synchronizer #(
    parameter int WIDTH = 9
) (
    input  logic             clock,
    input  logic             reset_n,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] binary
);

    logic [WIDTH-1:0] capture;
    logic [WIDTH-1:0] stable;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            capture <= '0;
            stable  <= '0;
        end else begin
            capture <= gray;
            stable  <= capture;
        end

    always_comb begin
        binary[WIDTH-1] = stable[WIDTH-1];
        for (int k = WIDTH - 2; k >= 0; k--)
            binary[k] = binary[k+1] ^ stable[k];
    end

endmodule
