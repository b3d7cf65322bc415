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

    function automatic logic [WIDTH-1:0] to_binary(input logic [WIDTH-1:0] gray_code);
        logic [WIDTH-1:0] result;
        result[WIDTH-1] = gray_code[WIDTH-1];
        for (int k = WIDTH - 2; k >= 0; k--)
            result[k] = result[k+1] ^ gray_code[k];
        return result;
    endfunction

    assign binary = to_binary(stable);

endmodule
