// ---------------------------------------------------------------------------
// dac_driver.sv: DAC code, sub-LSB thermometer and dithered cell
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module dac_driver #(
    parameter logic [17:0] START = 18'h20000
) (
    input  logic        clock,
    input  logic        reset_n,
    input  logic [17:0] value_next,
    output logic [7:0]  code,
    output logic [7:0]  sub
);

    localparam logic [6:0] START_CELLS = 7'((8'd1 << START[9:7]) - 8'd1);

    logic [2:0] eighths;
    logic [6:0] thermometer;
    logic [6:0] phase;
    logic [7:0] phase_sum;

    // Every output is decoded from the accumulator's next value and registered
    // beside it, so the DAC lines come straight from flops without a glitch
    // and without a cycle of added latency.
    assign eighths = value_next[9:7];

    always_comb
        for (int k = 0; k < 7; k++)
            thermometer[k] = eighths > 3'(k);

    // first-order sigma-delta on the low 7 fraction bits
    assign phase_sum = {1'b0, phase} + {1'b0, value_next[6:0]};

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            code  <= START[17:10];
            sub   <= {1'b0, START_CELLS};
            phase <= '0;
        end else begin
            code     <= value_next[17:10];
            sub[6:0] <= thermometer;
            sub[7]   <= phase_sum[7];
            phase    <= phase_sum[6:0];
        end

endmodule
