// ---------------------------------------------------------------------------
// nevlock_logic_reset_tb.sv: unknown outputs and registers after reset
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module nevlock_logic_reset_tb;

    localparam real REF_HALF = 10.0;
    localparam real DIV_HALF = 9.3;

    logic       ref_in;
    logic       div_main;
    logic       rst_n = 1'b1;
    logic       late;
    logic       in_window;
    logic       slow;
    logic [2:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       reg_we;
    logic       clocks = 1'b0;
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

    int unknowns = 0;
    int checks   = 0;

    nevlock_logic dut (
        .clk_logic (~ref_in),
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

    // ------------------------------------------------------------- clocks
    // Both clocks stay unknown until the reset has been checked without them.
    initial begin
        wait (clocks);
        ref_in = 1'b0;
        forever #(REF_HALF) ref_in = ~ref_in;
    end

    initial begin
        wait (clocks);
        div_main = 1'b0;
        forever #(DIV_HALF) div_main = ~div_main;
    end

    // ------------------------------------------------------------- checks
    task automatic count_unknown(input logic [63:0] bits, input int width, input string what);
        int found;
        found = 0;
        for (int k = 0; k < width; k++)
            if (bits[k] === 1'bx || bits[k] === 1'bz)
                found++;
        checks++;
        if (found != 0) begin
            unknowns += found;
            $display("unknown at %t: %s has %0d unknown bits", $time, what, found);
        end
    endtask

    // every output, then every register through the port
    task automatic check_all(input string when);
        count_unknown({56'd0, code}, 8, {when, " code"});
        count_unknown({56'd0, sub}, 8, {when, " sub"});
        count_unknown({61'd0, band}, 3, {when, " band"});
        count_unknown({60'd0, ndiv}, 4, {when, " ndiv"});
        count_unknown({63'd0, acq}, 1, {when, " acq"});
        count_unknown({63'd0, lock}, 1, {when, " lock"});
        count_unknown({63'd0, cal_fail}, 1, {when, " cal_fail"});
        count_unknown({59'd0, duty}, 5, {when, " duty"});
        count_unknown({63'd0, duty_swap}, 1, {when, " duty_swap"});
        for (int address = 0; address < 8; address++) begin
            reg_addr = 3'(address);
            #0.01;
            count_unknown({56'd0, reg_rdata}, 8, $sformatf("%s register %0d", when, address));
        end
    endtask

    // ------------------------------------------------------------- sequence
    initial begin
        reg_we = 1'b0;
        #1 rst_n = 1'b0;
        #5 check_all("in reset, no clock");

        // clocks and random data inputs under reset
        clocks = 1'b1;
        repeat (20) begin
            @(negedge ref_in);
            late      = $urandom_range(1);
            in_window = $urandom_range(1);
            slow      = $urandom_range(1);
            #1 check_all("in reset, clocked");
        end

        // release and run
        @(posedge ref_in) rst_n = 1'b1;
        repeat (200) begin
            @(negedge ref_in);
            #1 check_all("after release");
            late      = $urandom_range(1);
            in_window = $urandom_range(1);
            slow      = $urandom_range(1);
        end

        $display("reset checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
