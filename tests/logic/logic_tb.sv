// ---------------------------------------------------------------------------
// logic_tb.sv: top of the logic bench around the plant
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module logic_tb;

    logic       ref_in    = 1'b0;
    logic       rst_n     = 1'b1;
    logic       late      = 1'b0;
    logic       in_window = 1'b0;
    logic       div_main  = 1'b0;
    logic       slow      = 1'b0;
    logic [2:0] reg_addr  = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we    = 1'b0;
    logic       clk_logic;
    logic [7:0] reg_rdata;
    logic [7:0] code;
    logic [7:0] sub;
    logic [2:0] band;
    logic [3:0] ndiv;
    logic       acq;
    logic       lock;
    logic       cal_fail;
    logic [4:0] duty;
    logic       duty_swap;

    // clk_logic is the inverted reference, as from refbuf
    assign clk_logic = ~ref_in;

    nevlock_logic logic_dut (
        .clk_logic (clk_logic),
        .rst_n     (rst_n),
        .late      (late),
        .in_window (in_window),
        .div_main  (div_main),
        .slow      (slow),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_we    (reg_we),
        .reg_rdata (reg_rdata),
        .code      (code),
        .sub       (sub),
        .band      (band),
        .ndiv      (ndiv),
        .acq       (acq),
        .lock      (lock),
        .cal_fail  (cal_fail),
        .duty      (duty),
        .duty_swap (duty_swap)
    );

endmodule
