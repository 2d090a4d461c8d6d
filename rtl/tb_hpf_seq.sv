// ============================================================================
// tb_hpf_seq.sv  Self-checking testbench of the wake-up sequencer
// ============================================================================

`timescale 1ns / 1ps

module tb_hpf_seq;

    localparam int  SETTLE_CYCLES = 20;
    localparam real PERIOD        = 100.0;
    localparam real SAMPLE_DELAY  = 0.1;
    localparam int  RANDOM_RUNS   = 40;
    localparam int  MAX_MESSAGES  = 20;

    logic clk = 1'b0;
    logic rst_n;
    logic wake;
    logic pd;
    logic hold;
    logic ready;

    int      failures       = 0;
    int      reset_unknowns = 0;
    int      checks         = 0;
    int      wakeups        = 0;
    integer  seed           = 20261;
    realtime pd_fall_time   = 0.0;

    hpf_seq #(
        .SETTLE_CYCLES (SETTLE_CYCLES)
    ) dut (
        .clk   (clk),
        .rst_n (rst_n),
        .wake  (wake),
        .pd    (pd),
        .hold  (hold),
        .ready (ready)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------

    // PD falls on the second rising clock edge with WAKE high and out of reset,
    // and HOLD falls SETTLE_CYCLES edges later. WAKE low or reset restores the
    // power-down state at once.
    int   sync_stage = 0;
    int   settle     = 0;
    logic model_pd   = 1'b1;
    logic model_hold = 1'b1;

    always @(posedge clk or negedge wake or negedge rst_n) begin
        if (rst_n !== 1'b1 || wake !== 1'b1) begin
            sync_stage = 0;
            settle     = 0;
            model_pd   = 1'b1;
            model_hold = 1'b1;
        end else if (sync_stage < 2) begin
            sync_stage = sync_stage + 1;
            model_pd   = (sync_stage < 2);
        end else if (model_hold) begin
            settle = settle + 1;
            if (settle == SETTLE_CYCLES) begin
                model_hold = 1'b0;
                wakeups    = wakeups + 1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic fail(input string what);
        failures = failures + 1;
        if (failures <= MAX_MESSAGES)
            $display("FAIL at %0.1f ns: %s (rst_n %b wake %b, pd %b hold %b ready %b, expected pd %b hold %b ready %b)",
                     $realtime, what, rst_n, wake, pd, hold, ready,
                     model_pd, model_hold, ~model_hold);
    endtask

    task automatic compare();
        logic [2:0] seen;
        logic [2:0] expected;

        seen     = {pd, hold, ready};
        expected = {model_pd, model_hold, ~model_hold};
        checks   = checks + 1;

        if ($isunknown(seen)) begin
            if (rst_n === 1'b0)
                reset_unknowns = reset_unknowns + 1;
            else
                fail("unknown output");
        end else begin
            if (seen !== expected)
                fail("output differs from the model");
            if (ready !== ~hold)
                fail("READY is not the inverse of HOLD");
        end
    endtask

    // Every stimulus edge is at least 1 ns from any other, so one sample
    // 0.1 ns after each edge sees the settled outputs.
    always @(posedge clk or negedge clk or posedge wake or negedge wake
             or posedge rst_n or negedge rst_n) begin
        if ($realtime > 0.0) begin
            #(SAMPLE_DELAY);
            compare();
        end
    end

    always @(negedge pd) pd_fall_time = $realtime;

    always @(negedge hold) begin
        if (pd !== 1'b0)
            fail("HOLD released with PD high");
        else if ($realtime - pd_fall_time != SETTLE_CYCLES * PERIOD)
            fail($sformatf("HOLD released %0.1f ns after PD",
                           $realtime - pd_fall_time));
    end

    // ------------------------------------------------------------------------
    // Stimulus tasks
    // ------------------------------------------------------------------------

    // Phases are measured from the rising clock edge and must lie strictly
    // inside the period, away from the edge itself.
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic at_phase(input real phase);
        @(posedge clk);
        #(phase);
    endtask

    task automatic set_wake(input logic level, input real phase);
        at_phase(phase);
        wake = level;
    endtask

    task automatic set_reset(input logic level, input real phase);
        at_phase(phase);
        rst_n = level;
    endtask

    // A pulse that would end on a rising edge is moved 1 ns later.
    task automatic wake_pulse(input real phase, input real width);
        if (int'(phase + width) % int'(PERIOD) == 0)
            phase = phase + 1.0;
        at_phase(phase);
        wake = 1'b0;
        #(width);
        wake = 1'b1;
    endtask

    task automatic settle_out();
        cycles(SETTLE_CYCLES + 4);
    endtask

    function automatic real random_phase();
        return 1.0 + $unsigned($random(seed)) % 98;
    endfunction

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    int wait_cycles;

    initial begin

        // Reset, driven after time 0 so Icarus sees the edge
        #1;
        rst_n = 1'b0;
        wake  = 1'b0;
        cycles(4);
        set_reset(1'b1, 30.0);
        cycles(3);

        // First wake-up
        set_wake(1'b1, 20.0);
        cycles(SETTLE_CYCLES + 6);

        // Power-down after READY, then a second wake-up
        set_wake(1'b0, 70.0);
        cycles(3);
        set_wake(1'b1, 10.0);
        settle_out();

        // WAKE low during the count
        set_wake(1'b0, 40.0);
        cycles(2);
        set_wake(1'b1, 60.0);
        cycles(8);
        set_wake(1'b0, 45.0);
        cycles(2);
        set_wake(1'b1, 85.0);
        settle_out();

        // Short WAKE low pulses during the count
        set_wake(1'b0, 15.0);
        cycles(2);
        set_wake(1'b1, 25.0);
        cycles(7);
        wake_pulse(5.0, 40.0);
        cycles(5);
        wake_pulse(55.0, 10.0);
        settle_out();

        // Short pulses after READY, across the rising clock edge
        wake_pulse(80.0, 40.0);
        settle_out();
        wake_pulse(95.0, 10.0);
        settle_out();

        // Short pulse inside the synchroniser
        set_wake(1'b0, 35.0);
        cycles(2);
        set_wake(1'b1, 30.0);
        wake_pulse(45.0, 10.0);
        settle_out();
        wake_pulse(55.0, 40.0);
        cycles(1);
        wake_pulse(70.0, 40.0);
        settle_out();

        // WAKE rising across the clock phase
        for (int phase = 1; phase < 100; phase += 7) begin
            set_wake(1'b0, 50.0);
            cycles(1);
            set_wake(1'b1, phase);
            settle_out();
        end

        // Random phases and interruptions, fixed seed
        for (int run = 0; run < RANDOM_RUNS; run++) begin
            set_wake(1'b0, random_phase());
            cycles(1 + $unsigned($random(seed)) % 3);
            set_wake(1'b1, random_phase());
            wait_cycles = $unsigned($random(seed)) % (SETTLE_CYCLES + 6);
            cycles(wait_cycles);
            if (run % 4 == 0)
                wake_pulse(random_phase(), (run % 8 == 0) ? 40.0 : 10.0);
        end
        settle_out();

        // Reset during the count, WAKE held high
        set_wake(1'b0, 50.0);
        cycles(2);
        set_wake(1'b1, 20.0);
        cycles(6);
        set_reset(1'b0, 35.0);
        cycles(3);
        set_reset(1'b1, 65.0);
        settle_out();

        // Reset inside the synchroniser and after READY
        set_wake(1'b0, 50.0);
        cycles(2);
        set_wake(1'b1, 15.0);
        set_reset(1'b0, 40.0);
        cycles(2);
        set_reset(1'b1, 75.0);
        settle_out();
        set_reset(1'b0, 25.0);
        cycles(2);
        set_reset(1'b1, 90.0);
        settle_out();

        // Reset released with WAKE low
        set_reset(1'b0, 10.0);
        set_wake(1'b0, 20.0);
        cycles(2);
        set_reset(1'b1, 60.0);
        cycles(3);
        set_wake(1'b1, 40.0);
        settle_out();
        cycles(2);

        // A bench that skips its stimulus must not pass
        if (checks < 1000 || wakeups < 20)
            fail($sformatf("only %0d checks and %0d wake-ups", checks, wakeups));

        $display("checks %0d, completed wake-ups %0d", checks, wakeups);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish(0);
    end

endmodule
