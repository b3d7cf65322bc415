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
 wire _000_;
endmodule
