// ---------------------------------------------------------------------------
// nevlock_core_tb.sv: self-checking bench of the integral path logic
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module nevlock_core_tb;

    localparam real PERIOD = 20.0;
    localparam int  LSB    = 1024;

    // accumulator steps by gain, in 1/1024 LSB
    localparam int  ACQUIRE_STEP = LSB / 2;
    localparam int  TRACK_STEP   = LSB / 16;
    localparam int  LOCKED_STEP  = LSB / 512;

    logic        clk_logic    = 1'b0;
    logic        rst_n        = 1'b1;
    logic        late         = 1'b0;
    logic [1:0]  gain         = 2'd3;
    logic        preset_load  = 1'b0;
    logic [17:0] preset_value = '0;
    logic [7:0]  code;
    logic [7:0]  sub;
    logic [7:0]  start_code;
    logic [7:0]  start_sub;

    int checks   = 0;
    int failures = 0;

    nevlock_core dut (
        .clk_logic    (clk_logic),
        .rst_n        (rst_n),
        .late         (late),
        .gain         (gain),
        .preset_load  (preset_load),
        .preset_value (preset_value),
        .code         (code),
        .sub          (sub)
    );

    // second copy with a preset start value
    nevlock_core #(.START(18'h193C5)) start_dut (
        .clk_logic    (clk_logic),
        .rst_n        (rst_n),
        .late         (late),
        .gain         (gain),
        .preset_load  (preset_load),
        .preset_value (preset_value),
        .code         (start_code),
        .sub          (start_sub)
    );

    // rising edges at 10, 30, 50 ns
    always #(PERIOD / 2) clk_logic = ~clk_logic;

    // ------------------------------------------------------------- helpers
    function automatic logic [17:0] value();
        return dut.accumulator.value;
    endfunction

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %t: %s (value %0d code %0d sub %b)",
                     $time, what, value(), code, sub);
        end
    endtask

    // Inputs change on the falling edge and checks run 1 ns after a rising edge.
    task automatic edges(input int count);
        repeat (count) @(posedge clk_logic);
        #1;
    endtask

    task automatic preset(input logic [17:0] level);
        @(negedge clk_logic);
        preset_value = level;
        preset_load  = 1'b1;
        @(negedge clk_logic);
        preset_load  = 1'b0;
    endtask

    // Fill the synchronizer with one decision while the accumulator holds.
    task automatic settle(input logic decision);
        @(negedge clk_logic);
        gain = 2'd3;
        late = decision;
        edges(3);
    endtask

    task automatic expect_value(input logic [17:0] level, input string what);
        check(value() === level, $sformatf("%s: value %0d expected %0d", what, value(), level));
    endtask

    // --------------------------------------------------------- unknown outputs
    always @(posedge clk_logic) begin
        #1;
        check(!$isunknown(code) && !$isunknown(sub), "unknown output");
    end

    // ----------------------------------------------------------------- cases
    task automatic reset_case();
        #1 rst_n = 1'b0;
        #2;
        check(code === 8'd128 && sub === 8'd0, "reset holds midscale code");
        check(start_code === 8'd100 && start_sub === 8'h7F, "reset holds the start code");

        // Release between edges. Two edges of reset synchronizer follow, then
        // the accumulator holds until the first decision has crossed.
        gain = 2'd0;
        late = 1'b1;
        #32 rst_n = 1'b1;
        edges(2);
        expect_value(128 * LSB, "held through reset release");
        edges(2);
        expect_value(128 * LSB, "held until the first decision arrives");
        edges(1);
        expect_value(128 * LSB + 512, "first update after reset");

        // assertion acts without a clock edge
        @(negedge clk_logic);
        #2 rst_n = 1'b0;
        #1;
        check(code === 8'd128 && sub === 8'd0, "asynchronous reset");
        check(value() === 128 * LSB, "asynchronous reset of the accumulator");
        @(negedge clk_logic);
        rst_n = 1'b1;
        edges(2);
    endtask

    task automatic gain_case();
        // steps of 6 x 1/2, 16 x 1/16 and 8 x 1/512 LSB from code 100.0
        int          count [3] = '{6, 16, 8};
        logic [17:0] above [3] = '{103 * LSB, 101 * LSB, 100 * LSB + 8 * LOCKED_STEP};
        logic [17:0] below [3] = '{ 97 * LSB,  99 * LSB, 100 * LSB - 8 * LOCKED_STEP};
        logic [7:0]  code_above [3] = '{8'd103, 8'd101, 8'd100};
        logic [7:0]  code_below [3] = '{8'd97,  8'd99,  8'd99};
        logic [6:0]  sub_below  [3] = '{7'h00,  7'h00,  7'h7F};

        for (int g = 0; g < 3; g++) begin
            settle(1'b1);
            preset(100 * LSB);
            gain = 2'(g);
            expect_value(100 * LSB, $sformatf("preset before gain %0d", g));
            edges(count[g]);
            expect_value(above[g], $sformatf("gain %0d raising", g));
            check(code === code_above[g] && sub[6:0] === 7'h00,
                  $sformatf("gain %0d raising code", g));

            settle(1'b0);
            preset(100 * LSB);
            gain = 2'(g);
            edges(count[g]);
            expect_value(below[g], $sformatf("gain %0d lowering", g));
            check(code === code_below[g] && sub[6:0] === sub_below[g],
                  $sformatf("gain %0d lowering code", g));
        end

        // gain 3 holds for either decision
        for (int decision = 0; decision < 2; decision++) begin
            settle(1'(decision));
            preset(77 * LSB + 300);
            edges(10);
            expect_value(77 * LSB + 300, $sformatf("hold with decision %0d", decision));
        end
    endtask

    task automatic saturation_case();
        // top rail
        settle(1'b1);
        preset(255 * LSB + 768);
        gain = 2'd0;
        edges(1);
        expect_value(18'h3FFFF, "clamp at the top");
        edges(3);
        expect_value(18'h3FFFF, "stays at the top");
        check(code === 8'd255 && sub[6:0] === 7'h7F, "top code and thermometer");
        @(negedge clk_logic);
        gain = 2'd2;
        edges(2);
        expect_value(18'h3FFFF, "fine step at the top");

        // exact fit below the top, then back down
        preset(18'h3FDFF);
        gain = 2'd0;
        edges(1);
        expect_value(18'h3FFFF, "exact step to the top");
        settle(1'b0);
        gain = 2'd0;
        edges(1);
        expect_value(18'h3FDFF, "step down from the top");

        // bottom rail
        preset(256);
        gain = 2'd0;
        edges(1);
        expect_value(18'h0, "clamp at the bottom");
        edges(3);
        expect_value(18'h0, "stays at the bottom");
        check(code === 8'd0 && sub === 8'd0, "bottom code and sub-LSB cells");
        @(negedge clk_logic);
        gain = 2'd2;
        edges(2);
        expect_value(18'h0, "fine step at the bottom");
    endtask

    task automatic preset_case();
        // a held preset wins over decisions at every gain
        settle(1'b1);
        @(negedge clk_logic);
        gain         = 2'd0;
        preset_value = 18'h2A5C3;
        preset_load  = 1'b1;
        edges(3);
        expect_value(18'h2A5C3, "preset held against decisions");
        check(code === 8'hA9 && sub[6:0] === 7'h07, "preset code and thermometer");
        @(negedge clk_logic);
        preset_load = 1'b0;
        edges(1);
        expect_value(18'h2A5C3 + 512, "first step after preset");
    endtask

    task automatic thermometer_case();
        logic [6:0] cells [8] = '{7'b0000000, 7'b0000001, 7'b0000011, 7'b0000111,
                                  7'b0001111, 7'b0011111, 7'b0111111, 7'b1111111};
        settle(1'b0);
        for (int k = 0; k < 8; k++) begin
            preset(18'(77 * LSB + k * 128 + 5));
            edges(1);
            check(code === 8'd77 && sub[6:0] === cells[k], $sformatf("thermometer %0d", k));
        end
    endtask

    task automatic dither_case();
        int fractions [7] = '{0, 1, 37, 64, 100, 126, 127};
        int ones;
        settle(1'b1);
        foreach (fractions[i]) begin
            preset(18'(50 * LSB + 3 * 128 + fractions[i]));
            ones = 0;
            repeat (128) begin
                edges(1);
                ones += sub[7];
                check(code === 8'd50 && sub[6:0] === 7'b0000111, "steady cells under dither");
            end
            check(ones == fractions[i],
                  $sformatf("dither mean %0d/128, expected %0d/128", ones, fractions[i]));
        end
    endtask

    task automatic latency_case();
        // decision raised 2 ns before edge 0 shows first at edge 2
        settle(1'b0);
        preset(100 * LSB);
        gain = 2'd0;
        edges(2);
        expect_value(100 * LSB - 1024, "lowering before the change");
        @(negedge clk_logic);
        #8 late = 1'b1;
        edges(1);
        expect_value(100 * LSB - 1536, "edge 0 after the change");
        edges(1);
        expect_value(100 * LSB - 2048, "edge 1 after the change");
        edges(1);
        expect_value(100 * LSB - 1536, "edge 2 after the change");
    endtask

    task automatic edge_sweep_case();
        // Toggle the decision from 1 ns before to 1 ns after a clock edge in
        // 50 ps steps. Every update is exactly one step, and the new sign
        // shows at the second edge after the toggle.
        logic [17:0] previous;
        int          delta [4];
        int          step = 64;
        logic        decision;

        settle(1'b0);
        preset(128 * LSB);
        gain     = 2'd1;
        decision = 1'b0;
        edges(2);
        for (int offset = -1000; offset <= 1000; offset += 50) begin
            @(negedge clk_logic);
            decision = !decision;
            fork
                #(PERIOD / 2 + offset / 1000.0) late = decision;
            join_none
            for (int e = 0; e < 4; e++) begin
                previous = value();
                edges(1);
                delta[e] = int'(value()) - int'(previous);
                check(delta[e] == step || delta[e] == -step,
                      $sformatf("offset %0d ps edge %0d: update %0d", offset, e, delta[e]));
            end
            if (offset < 0)
                check(delta[1] == (decision ? -step : step) && delta[2] == (decision ? step : -step),
                      $sformatf("offset %0d ps: sign change not at edge 2", offset));
            else if (offset > 0)
                check(delta[2] == (decision ? -step : step) && delta[3] == (decision ? step : -step),
                      $sformatf("offset %0d ps: sign change not at edge 3", offset));
        end
    endtask

    // ------------------------------------------------------------ reference
    // Seeded random run against a cycle model of the path.
    logic [17:0] model_value;
    logic [1:0]  model_sync;
    logic [6:0]  model_phase;
    logic        model_dither;

    task automatic random_case();
        int          seed = 20;
        logic [17:0] next;
        int          step;
        settle(1'b0);
        preset(128 * LSB);
        @(posedge clk_logic);
        #1;
        model_value  = value();
        model_sync   = {dut.decision_sync.late_sync, dut.decision_sync.capture};
        model_phase  = dut.driver.phase;
        repeat (4000) begin
            @(negedge clk_logic);
            late         = 1'($random(seed));
            gain         = 2'($random(seed));
            preset_load  = 6'($random(seed)) == 0;
            preset_value = 18'($random(seed));
            if (8'($random(seed)) == 0)
                preset_value = 1'($random(seed)) ? 18'h3FFF0 : 18'h00010;
            @(posedge clk_logic);
            step = (gain == 0) ? ACQUIRE_STEP : (gain == 1) ? TRACK_STEP : (gain == 2) ? LOCKED_STEP : 0;
            if (preset_load)
                next = preset_value;
            else if (model_sync[1])
                next = (int'(model_value) + step > 18'h3FFFF) ? 18'h3FFFF : 18'(int'(model_value) + step);
            else
                next = (int'(model_value) - step < 0) ? 18'h0 : 18'(int'(model_value) - step);
            {model_dither, model_phase} = {1'b0, model_phase} + {1'b0, next[6:0]};
            model_value = next;
            model_sync  = {model_sync[0], late};
            #1;
            check(value() === model_value, "random run value");
            check(code === model_value[17:10], "random run code");
            check(sub[6:0] === 7'((8'd1 << model_value[9:7]) - 8'd1), "random run thermometer");
            check(sub[7] === model_dither, "random run dither");
        end
        preset_load = 1'b0;
    endtask

    // ------------------------------------------------------------------ run
    initial begin
        $timeformat(-9, 3, " ns", 0);
        reset_case();
        gain_case();
        saturation_case();
        preset_case();
        thermometer_case();
        dither_case();
        latency_case();
        edge_sweep_case();
        random_case();
        $display("checks %0d failures %0d", checks, failures);
        if (failures != 0)
            $fatal(1, "integral path bench failed");
        $finish;
    end

endmodule
