module nevlock_logic (acq,
    clk_logic,
    code);
 output acq;
 input clk_logic;
 input div_main;
 input in_window;
 input late;
 output [2:0] band;
 output [7:0] code;
 output [3:0] ndiv;
 output [7:0] sub;
 wire net4;
 wire \core.decision_sync.capture ;

 sg13g2_buf_1 input5 (.A(late),
    .X(net4));
 sg13g2_dfrbpq_1 \core.decision_sync.capture$_DFF_PN0_  (.RESET_B(net410),
    .D(net4),
    .Q(\core.decision_sync.capture ),
    .CLK(clknet_leaf_9_clk_logic));
 sg13g2_dlygate4sd3_1 hold444 (.A(\core.decision_sync.capture ),
    .X(net443));
endmodule
