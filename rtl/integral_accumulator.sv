// ---------------------------------------------------------------------------
// integral_accumulator.sv: saturating 8.10 integral accumulator with preset
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module integral_accumulator #(
    parameter logic [17:0] START = 18'h20000
) (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        late,
    input  logic        late_valid,
    input  logic [1:0]  gain,
    input  logic        preset_load,
    input  logic [17:0] preset_value,
    output logic [17:0] value_next
);

    logic [17:0] value;
    logic [17:0] step;
    logic [17:0] raised;
    logic [17:0] lowered;
    logic        carry;
    logic        borrow;

    // step in 1/1024 LSB
    always_comb
        case (gain)
            2'd0:    step = 18'd512;
            2'd1:    step = 18'd64;
            2'd2:    step = 18'd2;
            default: step = 18'd0;
        endcase

    assign {carry,  raised}  = {1'b0, value} + {1'b0, step};
    assign {borrow, lowered} = {1'b0, value} - {1'b0, step};

    // preset first, hold until a decision arrives, then clamp at both rails
    always_comb
        if (preset_load)
            value_next = preset_value;
        else if (!late_valid)
            value_next = value;
        else if (late)
            value_next = carry ? '1 : raised;
        else
            value_next = borrow ? '0 : lowered;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            value <= START;
        else
            value <= value_next;

endmodule
