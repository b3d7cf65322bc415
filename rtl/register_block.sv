// ---------------------------------------------------------------------------
// register_block.sv: ndiv, duty, read-back and status registers
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module register_block #(
    parameter logic [3:0] NDIV_RESET = 4'd10
) (
    input  logic       clock,
    input  logic       reset_n,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic [3:0] ndiv,
    output logic       ndiv_change,
    output logic       duty_write,
    input  logic [2:0] band,
    input  logic [7:0] code,
    input  logic [7:0] sub,
    input  logic       lock,
    input  logic       cal_fail,
    input  logic       ref_lost,
    input  logic [2:0] state,
    input  logic [7:0] duty_status
);

    // register addresses
    localparam logic [2:0] ADDR_NDIV     = 3'd0;
    localparam logic [2:0] ADDR_BAND     = 3'd1;
    localparam logic [2:0] ADDR_CODE     = 3'd2;
    localparam logic [2:0] ADDR_SUB      = 3'd3;
    localparam logic [2:0] ADDR_STATUS   = 3'd4;
    localparam logic [2:0] ADDR_DUTY     = 3'd5;

    logic ndiv_legal;

    // A value outside 8 to 12 is not written, because the divider and the
    // band plan cover no other ratio.
    assign ndiv_legal  = reg_wdata[7:4] == 4'd0 && reg_wdata[3:0] >= 4'd8 && reg_wdata[3:0] <= 4'd12;
    assign ndiv_change = reg_we && reg_addr == ADDR_NDIV && ndiv_legal && reg_wdata[3:0] != ndiv;

    assign duty_write  = reg_we && reg_addr == ADDR_DUTY;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            ndiv <= NDIV_RESET;
        else if (ndiv_change)
            ndiv <= reg_wdata[3:0];

    // read-back
    always_comb
        case (reg_addr)
            ADDR_NDIV:     reg_rdata = {4'd0, ndiv};
            ADDR_BAND:     reg_rdata = {5'd0, band};
            ADDR_CODE:     reg_rdata = code;
            ADDR_SUB:      reg_rdata = sub;
            ADDR_STATUS:   reg_rdata = {1'b0, state, 1'b0, ref_lost, cal_fail, lock};
            ADDR_DUTY:     reg_rdata = duty_status;
            default:       reg_rdata = 8'd0;
        endcase

endmodule
