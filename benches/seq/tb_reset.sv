// Reset test of sram_ctrl with unknown and floating inputs.
`timescale 1ns / 1ps

module tb_reset;

    localparam real PERIOD = 10.0;
    localparam real QUARTER = PERIOD / 4;
    localparam real SETTLE = 2.0;  // ns from an edge to its check
    localparam int CHECKS = 24;
    localparam real TIME_LIMIT = 100 * PERIOD;

    logic        CLK = 1'bx;
    logic        RST_N = 1'bx;
    logic        CE = 1'bx;
    logic        WE = 1'bx;
    logic [3:0]  A = 'x;
    logic [15:0] D = 'x;
    logic        SLEEP = 1'bx;
    wire  [3:0]  A_Q;
    wire  [15:0] D_Q;
    wire         WE_Q, GO, SLP, SLP_N, READY;

    sram_ctrl dut (.*);

    int unknown = 0;
    int checks = 0;

    task automatic check(input string where);
        checks++;
        if ($isunknown(READY)) report(where, "READY");
        if ($isunknown(SLP)) report(where, "SLP");
        if ($isunknown(SLP_N)) report(where, "SLP_N");
        if ($isunknown(GO)) report(where, "GO");
        if ($isunknown(WE_Q)) report(where, "WE_Q");
        if ($isunknown(A_Q)) report(where, "A_Q");
        if ($isunknown(D_Q)) report(where, "D_Q");
    endtask

    task automatic report(input string where, input string name);
        unknown++;
        $display("tb_reset: %t, %s: %s is unknown", $realtime, where, name);
    endtask

    // data inputs unknown or floating, bit by bit
    task automatic scramble(input bit floating);
        CE = floating ? 1'bz : 1'bx;
        WE = floating ? 1'bx : 1'bz;
        A = floating ? 4'bzx0z : 4'bx1zx;
        D = floating ? 16'bz : 16'bxz10_zzxx_01xz_x1z0;
        SLEEP = floating ? 1'bz : 1'bx;
    endtask

    task automatic rising_half(input string where);
        #(QUARTER) CLK = 1'b1;
        #(SETTLE) check(where);
        #(QUARTER - SETTLE);
    endtask

    task automatic falling_half(input string where);
        #(QUARTER) CLK = 1'b0;
        #(SETTLE) check(where);
        #(QUARTER - SETTLE);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // POWER-UP
        // Reset is asserted with the clock still unknown and then stopped low.
        #(PERIOD) RST_N = 1'b0;
        #(QUARTER) check("reset with the clock unknown");
        CLK = 1'b0;
        #(QUARTER) check("reset with the clock stopped");
        scramble(1'b1);
        #(QUARTER) check("reset with floating inputs");
        #(QUARTER);

        // CLOCK RUNNING IN RESET
        for (int count = 0; count < 3; count++) begin
            scramble(count % 2);
            rising_half("rising edge in reset");
            scramble(!(count % 2));
            falling_half("falling edge in reset");
        end

        // RELEASE AT MID-LOW
        CE = 1'b1;
        WE = 1'b1;
        A = 4'h9;
        D = 16'h1234;
        SLEEP = 1'b0;
        RST_N = 1'b1;
        #(0.5) check("release at mid-low");
        #(QUARTER - 0.5) CLK = 1'b1;
        #(SETTLE) check("first rising edge after release");
        #(QUARTER - SETTLE);
        falling_half("first falling edge after release");
        rising_half("second rising edge after release");
        falling_half("second falling edge after release");

        // SECOND RESET, RELEASED AT MID-HIGH WITH SLEEP HIGH
        RST_N = 1'b0;
        #(0.5) check("reset while awake");
        scramble(1'b0);
        #(QUARTER - 0.5) CLK = 1'b1;
        #(SETTLE) check("rising edge in reset");
        #(QUARTER - SETTLE);
        falling_half("falling edge in reset");
        CE = 1'b1;
        WE = 1'b0;
        A = 4'h6;
        D = 16'hfedc;
        SLEEP = 1'b1;
        rising_half("rising edge in reset");
        RST_N = 1'b1;
        #(0.5) check("release at mid-high");
        #(QUARTER - 0.5) CLK = 1'b0;
        #(SETTLE) check("first falling edge after release");
        #(QUARTER - SETTLE);
        rising_half("first rising edge after release");
        falling_half("second falling edge after release");
        rising_half("second rising edge after release");
        falling_half("third falling edge after release");

        if (checks != CHECKS) begin
            $display("tb_reset: %0d of %0d checks ran", checks, CHECKS);
            unknown += CHECKS > checks ? CHECKS - checks : checks - CHECKS;
        end
        $display("seq.unknown_outputs = %0d", unknown);
        $finish;
    end

    initial begin
        #(TIME_LIMIT);
        $display("tb_reset: time limit reached at %t", $realtime);
        $fatal(1);
    end

endmodule
