// Self-checking testbench of sram_ctrl against a cycle model of its access registers and sleep sequence.
`timescale 1ns / 1ps

module tb_seq;

    localparam real PERIOD = 10.0;
    localparam real QUARTER = PERIOD / 4;
    localparam real SETTLE = 2.0;  // ns from an edge to its compare
    localparam int CYCLES = 4000;
    localparam int SHOWN = 20;  // mismatches printed in full
    localparam real TIME_LIMIT = 20 * CYCLES * PERIOD;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b1;
    logic        CE = 1'b0;
    logic        WE = 1'b0;
    logic [3:0]  A = '0;
    logic [15:0] D = '0;
    logic        SLEEP = 1'b0;
    wire  [3:0]  A_Q;
    wire  [15:0] D_Q;
    wire         WE_Q, GO, SLP, SLP_N, READY;

    sram_ctrl dut (.*);

    int failures = 0;
    int compares = 0;
    logic [31:0] seed = 32'h2545_f491;

    // REFERENCE MODEL
    typedef enum {AWAKE, ENTERING, ASLEEP, WAKING} phase_t;

    phase_t      phase = WAKING;
    logic        go_model = 1'b0;
    logic [3:0]  a_model = '0;
    logic [15:0] d_model = '0;
    logic        we_model = 1'b0;

    // random coverage
    int sleeps, wakes, wake_requests, sleeps_reset, accesses, writes, stopped_sleeps;

    function automatic logic ready_model();
        return phase == AWAKE;
    endfunction

    function automatic logic slp_model();
        return phase == ASLEEP;
    endfunction

    task automatic model_reset();
        if (phase == ASLEEP) sleeps_reset++;
        phase = WAKING;
        go_model = 1'b0;
        a_model = '0;
        d_model = '0;
        we_model = 1'b0;
    endtask

    task automatic model_rise();
        if (RST_N) begin
            go_model = CE && ready_model();
            a_model = A;
            we_model = WE;
            if (go_model) accesses++;
            if (go_model && WE) begin
                d_model = D;
                writes++;
            end
        end
    endtask

    task automatic model_fall();
        if (RST_N) begin
            case (phase)
                AWAKE:    if (SLEEP) phase = ENTERING;
                ENTERING: begin
                    phase = ASLEEP;
                    sleeps++;
                end
                ASLEEP:   if (!SLEEP) phase = WAKING;
                WAKING: begin
                    // SLEEP is ignored here and taken at the next falling edge, with READY high
                    if (SLEEP) wake_requests++;
                    phase = AWAKE;
                    wakes++;
                end
            endcase
        end
    endtask

    // COMPARE
    task automatic mismatch(input string where, input string name, input logic [15:0] got, input logic [15:0] want);
        failures++;
        if (failures <= SHOWN)
            $display("tb_seq: %t, %s: %s is %0h, expected %0h", $realtime, where, name, got, want);
        else if (failures == SHOWN + 1)
            $display("tb_seq: further mismatches not shown");
    endtask

    task automatic compare_outputs(input string where);
        compares++;
        if (READY !== ready_model()) mismatch(where, "READY", READY, ready_model());
        if (SLP !== slp_model()) mismatch(where, "SLP", SLP, slp_model());
        if (SLP_N !== !slp_model()) mismatch(where, "SLP_N", SLP_N, !slp_model());
        if (GO !== go_model) mismatch(where, "GO", GO, go_model);
        if (WE_Q !== we_model) mismatch(where, "WE_Q", WE_Q, we_model);
        if (A_Q !== a_model) mismatch(where, "A_Q", A_Q, a_model);
        if (D_Q !== d_model) mismatch(where, "D_Q", D_Q, d_model);
    endtask

    // expected levels of a directed case, stated apart from the model
    task automatic expect_state(input string where, input logic go, input logic ready, input logic slp);
        if (GO !== go) mismatch(where, "GO", GO, go);
        if (READY !== ready) mismatch(where, "READY", READY, ready);
        if (SLP !== slp) mismatch(where, "SLP", SLP, slp);
        if (SLP_N !== !slp) mismatch(where, "SLP_N", SLP_N, !slp);
    endtask

    task automatic expect_access(input string where, input logic we, input logic [3:0] address, input logic [15:0] data);
        if (WE_Q !== we) mismatch(where, "WE_Q", WE_Q, we);
        if (A_Q !== address) mismatch(where, "A_Q", A_Q, address);
        if (D_Q !== data) mismatch(where, "D_Q", D_Q, data);
    endtask

    // CLOCK AND RESET
    // Inputs change only at mid-phase, a quarter period from either edge.
    task automatic rising_half();
        #(QUARTER) CLK = 1'b1;
        model_rise();
        #(SETTLE) compare_outputs("rising edge");
        #(QUARTER - SETTLE);
    endtask

    task automatic falling_half();
        #(QUARTER) CLK = 1'b0;
        model_fall();
        #(SETTLE) compare_outputs("falling edge");
        #(QUARTER - SETTLE);
    endtask

    task automatic cycle(input int count = 1);
        repeat (count) begin
            rising_half();
            falling_half();
        end
    endtask

    // RST_N clears every register at once, with or without a clock
    task automatic set_reset(input logic level);
        RST_N = level;
        if (!level) model_reset();
        fork
            begin
                #(0.5) compare_outputs("reset edge");
                if (!level) begin
                    expect_state("reset asserted", 1'b0, 1'b0, 1'b0);
                    expect_access("reset asserted", 1'b0, 4'h0, 16'h0000);
                end
            end
        join_none
    endtask

    function automatic logic [31:0] random32();
        seed ^= seed << 13;
        seed ^= seed >> 17;
        seed ^= seed << 5;
        return seed;
    endfunction

    function automatic bit chance(input int one_in);
        return random32() % one_in == 0;
    endfunction

    task automatic random_access();
        CE = random32() % 2;
        WE = random32() % 2;
        A = random32();
        D = random32();
    endtask

    // clock held low, with new access inputs every period
    task automatic stop_clock(input int periods);
        if (phase == ASLEEP) stopped_sleeps++;
        repeat (periods) begin
            random_access();
            #(PERIOD / 2) compare_outputs("clock stopped");
            #(PERIOD / 2);
        end
    endtask

    // DIRECTED CASES
    typedef enum {
        ACCESS_WITH_SLEEP, CE_THROUGH_SLEEP, SLEEP_DURING_WAKE, RESET_IN_SLEEP,
        RESET_WITH_CLOCK_STOPPED, CLOCK_STOPPED_IN_SLEEP, DATA_HELD_BETWEEN_WRITES, RANDOM, CASE_COUNT
    } case_t;

    bit done [CASE_COUNT];

    task automatic finish_case(input case_t name);
        done[name] = 1'b1;
        $display("tb_seq: %s done at %t, %0d failures so far", name.name(), $realtime, failures);
    endtask

    // reset, released so that the first falling edge wakes the sequencer
    task automatic restart();
        CE = 1'b0;
        WE = 1'b0;
        SLEEP = 1'b0;
        set_reset(1'b0);
        cycle();
        set_reset(1'b1);
        rising_half();
        expect_state("first rising edge after reset", 1'b0, 1'b0, 1'b0);
        falling_half();
        expect_state("first falling edge after reset", 1'b0, 1'b1, 1'b0);
    endtask

    // SLEEP sampled at F0, SLP set at F1
    task automatic enter_sleep();
        SLEEP = 1'b1;
        rising_half();
        falling_half();
        expect_state("F0", CE, 1'b0, 1'b0);
        rising_half();
        falling_half();
        expect_state("F1", 1'b0, 1'b0, 1'b1);
    endtask

    task automatic access_with_sleep();
        restart();
        CE = 1'b1;
        WE = 1'b1;
        A = 4'h5;
        D = 16'ha5a5;
        SLEEP = 1'b1;
        rising_half();
        expect_state("access in the sleep cycle", 1'b1, 1'b1, 1'b0);
        expect_access("access in the sleep cycle", 1'b1, 4'h5, 16'ha5a5);
        falling_half();
        expect_state("F0", 1'b1, 1'b0, 1'b0);

        WE = 1'b0;
        A = 4'ha;
        D = 16'h5a5a;
        rising_half();
        expect_state("access after F0", 1'b0, 1'b0, 1'b0);
        falling_half();
        expect_state("F1", 1'b0, 1'b0, 1'b1);

        SLEEP = 1'b0;
        cycle();
        expect_state("W0", 1'b0, 1'b0, 1'b0);
        cycle();
        expect_state("W1", 1'b0, 1'b1, 1'b0);
        rising_half();
        expect_state("access after W1", 1'b1, 1'b1, 1'b0);
        expect_access("access after W1", 1'b0, 4'ha, 16'ha5a5);
        falling_half();
        finish_case(ACCESS_WITH_SLEEP);
    endtask

    task automatic ce_through_sleep();
        restart();
        CE = 1'b1;
        enter_sleep();
        repeat (3) begin
            cycle();
            expect_state("asleep with CE high", 1'b0, 1'b0, 1'b1);
        end

        SLEEP = 1'b0;
        rising_half();
        expect_state("edge before W0", 1'b0, 1'b0, 1'b1);
        falling_half();
        expect_state("W0", 1'b0, 1'b0, 1'b0);
        rising_half();
        expect_state("edge in the wake count", 1'b0, 1'b0, 1'b0);
        falling_half();
        expect_state("W1", 1'b0, 1'b1, 1'b0);
        rising_half();
        expect_state("access after W1", 1'b1, 1'b1, 1'b0);
        falling_half();
        finish_case(CE_THROUGH_SLEEP);
    endtask

    task automatic sleep_during_wake();
        restart();
        CE = 1'b1;
        enter_sleep();
        cycle();

        SLEEP = 1'b0;
        cycle();
        expect_state("W0", 1'b0, 1'b0, 1'b0);
        SLEEP = 1'b1;
        cycle();
        expect_state("W1 with SLEEP high", 1'b0, 1'b1, 1'b0);
        rising_half();
        expect_state("access after W1", 1'b1, 1'b1, 1'b0);
        falling_half();
        expect_state("SLEEP taken after W1", 1'b1, 1'b0, 1'b0);
        rising_half();
        expect_state("access after the new F0", 1'b0, 1'b0, 1'b0);
        falling_half();
        expect_state("new F1", 1'b0, 1'b0, 1'b1);
        finish_case(SLEEP_DURING_WAKE);
    endtask

    task automatic reset_in_sleep();
        restart();
        CE = 1'b1;
        WE = 1'b1;
        A = 4'hf;
        D = 16'hffff;
        enter_sleep();
        rising_half();

        // asserted at mid-high with SLEEP still high
        set_reset(1'b0);
        falling_half();
        cycle(2);
        expect_state("held in reset", 1'b0, 1'b0, 1'b0);
        expect_access("held in reset", 1'b0, 4'h0, 16'h0000);

        SLEEP = 1'b0;
        set_reset(1'b1);
        rising_half();
        expect_state("first rising edge after reset", 1'b0, 1'b0, 1'b0);
        falling_half();
        expect_state("first falling edge after reset", 1'b0, 1'b1, 1'b0);
        rising_half();
        expect_state("access after reset", 1'b1, 1'b1, 1'b0);
        expect_access("access after reset", 1'b1, 4'hf, 16'hffff);
        falling_half();
        finish_case(RESET_IN_SLEEP);
    endtask

    task automatic reset_with_clock_stopped();
        restart();
        CE = 1'b1;
        enter_sleep();
        stop_clock(3);
        set_reset(1'b0);
        stop_clock(3);
        expect_state("reset with the clock stopped", 1'b0, 1'b0, 1'b0);
        expect_access("reset with the clock stopped", 1'b0, 4'h0, 16'h0000);

        SLEEP = 1'b0;
        set_reset(1'b1);
        stop_clock(2);
        expect_state("released with the clock stopped", 1'b0, 1'b0, 1'b0);
        CE = 1'b1;
        rising_half();
        expect_state("first rising edge after reset", 1'b0, 1'b0, 1'b0);
        falling_half();
        expect_state("first falling edge after reset", 1'b0, 1'b1, 1'b0);
        rising_half();
        expect_state("access after reset", 1'b1, 1'b1, 1'b0);
        falling_half();
        finish_case(RESET_WITH_CLOCK_STOPPED);
    endtask

    task automatic clock_stopped_in_sleep();
        restart();
        enter_sleep();
        stop_clock(20);
        expect_state("clock stopped in sleep", 1'b0, 1'b0, 1'b1);

        // SLEEP dropped before the clock restarts, then W0 is the first falling edge
        SLEEP = 1'b0;
        stop_clock(2);
        CE = 1'b1;
        WE = 1'b0;
        A = 4'h3;
        D = 16'h0ff0;
        rising_half();
        expect_state("first rising edge after the stop", 1'b0, 1'b0, 1'b1);
        expect_access("first rising edge after the stop", 1'b0, 4'h3, 16'h0000);
        falling_half();
        expect_state("W0 after the stop", 1'b0, 1'b0, 1'b0);
        cycle();
        expect_state("W1 after the stop", 1'b0, 1'b1, 1'b0);
        rising_half();
        expect_state("access after W1", 1'b1, 1'b1, 1'b0);
        falling_half();
        finish_case(CLOCK_STOPPED_IN_SLEEP);
    endtask

    // D_Q keeps the last served write through a read and an idle cycle with WE high
    task automatic data_held_between_writes();
        restart();
        CE = 1'b1;
        WE = 1'b1;
        A = 4'h1;
        D = 16'h1234;
        rising_half();
        expect_state("write", 1'b1, 1'b1, 1'b0);
        expect_access("write", 1'b1, 4'h1, 16'h1234);
        falling_half();

        WE = 1'b0;
        A = 4'h2;
        D = 16'hedcb;
        rising_half();
        expect_state("read after the write", 1'b1, 1'b1, 1'b0);
        expect_access("read after the write", 1'b0, 4'h2, 16'h1234);
        falling_half();

        CE = 1'b0;
        WE = 1'b1;
        A = 4'h3;
        D = 16'h0f0f;
        rising_half();
        expect_state("idle cycle", 1'b0, 1'b1, 1'b0);
        expect_access("idle cycle", 1'b1, 4'h3, 16'h1234);
        falling_half();

        CE = 1'b1;
        A = 4'h4;
        D = 16'hbeef;
        rising_half();
        expect_state("next write", 1'b1, 1'b1, 1'b0);
        expect_access("next write", 1'b1, 4'h4, 16'hbeef);
        falling_half();
        finish_case(DATA_HELD_BETWEEN_WRITES);
    endtask

    // RANDOM SEQUENCE
    task automatic random_sequence();
        int reset_left = 0;
        bit at_high;
        logic level;

        sleeps = 0;
        wakes = 0;
        wake_requests = 0;
        sleeps_reset = 0;
        accesses = 0;
        writes = 0;
        stopped_sleeps = 0;

        restart();
        for (int count = 0; count < CYCLES; count++) begin
            random_access();
            if (chance(8)) SLEEP = !SLEEP;

            // reset asserted or released at either mid-phase
            at_high = random32() % 2;
            if (RST_N && chance(100)) reset_left = 1 + random32() % 3;
            else if (reset_left > 0) reset_left--;
            level = reset_left == 0;
            if (RST_N != level && !at_high) set_reset(level);
            rising_half();
            if (RST_N != level) set_reset(level);
            falling_half();

            if (chance(64)) stop_clock(1 + random32() % 4);
        end

        $display("tb_seq: %0d sleeps, %0d wakes, %0d requests in the wake count, %0d resets in sleep",
                 sleeps, wakes, wake_requests, sleeps_reset);
        $display("tb_seq: %0d accesses, %0d writes, %0d clock stops in sleep", accesses, writes, stopped_sleeps);
        if (sleeps == 0 || wakes == 0 || wake_requests == 0 || sleeps_reset == 0 || accesses == 0
                || writes == 0 || stopped_sleeps == 0) begin
            $display("tb_seq: the random sequence missed a transition");
            failures++;
        end
        finish_case(RANDOM);
    endtask

    // RUN
    initial begin
        int missing;
        case_t which;

        $timeformat(-9, 1, " ns", 0);
        if ($value$plusargs("seed=%d", seed)) $display("tb_seq: seed %0d", seed);
        if (seed == 0) begin
            $display("tb_seq: seed must not be zero");
            $fatal(1);
        end

        // registers unknown until the first reset
        #(PERIOD);
        access_with_sleep();
        ce_through_sleep();
        sleep_during_wake();
        reset_in_sleep();
        reset_with_clock_stopped();
        clock_stopped_in_sleep();
        data_held_between_writes();
        random_sequence();

        missing = 0;
        foreach (done[index]) begin
            which = case_t'(index);
            if (!done[index]) begin
                $display("tb_seq: case %s did not run", which.name());
                missing++;
            end
        end
        $display("tb_seq: %0d compares", compares);
        $display("seq.failures = %0d", failures + missing);
        $finish;
    end

    initial begin
        #(TIME_LIMIT);
        $display("tb_seq: time limit reached at %t", $realtime);
        $fatal(1);
    end

endmodule
