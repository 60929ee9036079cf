// Sequencer testbench

`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD     = 50.0;
    localparam real FIRST_EDGE = 25.0;
    localparam real GUARD      = 0.005;

    localparam int TRACK_CYCLES = 48;
    localparam int READ_CYCLES  = 40;
    localparam int RESET_CYCLES = 8;
    localparam int VALID_CYCLE  = 9;
    localparam int SYNC_STAGES  = 2;
    localparam int RUN_CYCLES   = 3 + TRACK_CYCLES + READ_CYCLES + RESET_CYCLES;

    localparam int MAX_CYCLES = 200000;
    localparam int MAX_REPORTS = 20;
    localparam int RANDOM_PULSES = 400;

    // Outputs as {track, read, reset, valid}
    localparam logic [3:0] IDLE_OUT   = 4'b0010;
    localparam logic [3:0] OPEN_OUT   = 4'b0000;
    localparam logic [3:0] TRACK_OUT  = 4'b1000;
    localparam logic [3:0] READ_OUT   = 4'b0100;
    localparam logic [3:0] VALID_OUT  = 4'b0101;

    typedef enum int {NO_PHASE, OPEN_PHASE, TRACK_PHASE, READ_PHASE, RESET_PHASE, OVERLAP} phase_t;

    logic clk = 1'b0;
    logic reset_n;
    logic trigger = 1'b0;
    logic track, read, reset, valid;

    int failures = 0;
    int reports = 0;
    int edge_count = 0;

    sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Count a failure and describe the first few
    task automatic fail(string text);
        failures++;
        if (reports < MAX_REPORTS) $display("  miss at %0.3f ns: %s", $realtime, text);
        if (reports == MAX_REPORTS) $display("  further misses are counted but not listed");
        reports++;
    endtask

    // Model the phases cycle by cycle

    bit model_reset = 1'b1;
    int release_edge;
    bit last_sample = 1'b1;
    bit [SYNC_STAGES-1:0] rises_in_flight;
    bit running;
    int run_start;
    int model_runs = 0;

    function automatic logic [3:0] run_outputs(int step);
        if (step < 0 || step >= RUN_CYCLES) return IDLE_OUT;
        if (step == 0) return OPEN_OUT;
        step -= 1;
        if (step < TRACK_CYCLES) return TRACK_OUT;
        step -= TRACK_CYCLES;
        if (step == 0) return OPEN_OUT;
        step -= 1;
        if (step < READ_CYCLES) return step + 1 >= VALID_CYCLE ? VALID_OUT : READ_OUT;
        step -= READ_CYCLES;
        if (step == 0) return OPEN_OUT;
        return IDLE_OUT;
    endfunction

    // Registered outputs show a run step one edge after the state enters it
    function automatic logic [3:0] expected_outputs();
        if (model_reset || !running) return IDLE_OUT;
        return run_outputs(edge_count - run_start - 1);
    endfunction

    // The last reset step is followed by at least one cycle in idle
    function automatic bit model_idle();
        return !running || edge_count - run_start > RUN_CYCLES;
    endfunction

    always @(negedge reset_n) begin
        model_reset = 1'b1;
        running = 1'b0;
        last_sample = 1'b1;
        rises_in_flight = '0;
    end

    always @(posedge clk) begin
        bit sample;
        bit rise;

        edge_count++;
        if (edge_count > MAX_CYCLES) begin
            $display("watchdog: %0d cycles passed without reaching the end", MAX_CYCLES);
            $fatal(1);
        end

        if (reset_n !== 1'b1) begin
            model_reset = 1'b1;
        end else if (model_reset) begin
            model_reset = 1'b0;
            release_edge = edge_count;
        end

        // The reset synchroniser holds the trigger flops set for two edges after release
        sample = model_reset || edge_count < release_edge + 2 || trigger === 1'b1;
        rise = sample && !last_sample;
        last_sample = sample;

        // Start a run when a rise leaves the synchroniser in idle
        if (rises_in_flight[SYNC_STAGES-1] && model_idle()) begin
            running = 1'b1;
            run_start = edge_count;
            model_runs++;
        end
        rises_in_flight = {rises_in_flight[SYNC_STAGES-2:0], rise};
    end

    // Compare every output once a cycle
    bit comparing = 1'b0;
    int mismatches = 0;

    always @(negedge clk) if (comparing) begin
        logic [3:0] actual, expected;
        actual = {track, read, reset, valid};
        expected = expected_outputs();
        if (actual !== expected) begin
            mismatches++;
            fail($sformatf("outputs %b where the model has %b (track read reset valid, output cycle %0d of the run)",
                           actual, expected, edge_count - run_start));
        end
    end

    // Observe the phases on the outputs alone

    phase_t phase = NO_PHASE;
    phase_t phase_before = NO_PHASE;
    int phase_cycles = 0;
    bit phase_whole = 1'b0;
    int dut_runs = 0;
    realtime track_rise_time;

    function automatic string phase_name(phase_t kind);
        case (kind)
            OPEN_PHASE:  return "open";
            TRACK_PHASE: return "track";
            READ_PHASE:  return "read";
            RESET_PHASE: return "reset";
            OVERLAP:   return "overlap";
            default: return "none";
        endcase
    endfunction

    function automatic phase_t classify();
        case ({track, read, reset})
            3'b000:  return OPEN_PHASE;
            3'b100:  return TRACK_PHASE;
            3'b010:  return READ_PHASE;
            3'b001:  return RESET_PHASE;
            default: return OVERLAP;
        endcase
    endfunction

    // Judge a phase as it ends
    task automatic judge(phase_t next);
        string order;
        order = $sformatf("%s, %0d cycles of %s, then %s",
                          phase_name(phase_before), phase_cycles, phase_name(phase), phase_name(next));
        case (phase)
            OPEN_PHASE: begin
                if (phase_cycles != 1) fail({"open phase not one cycle: ", order});
                if (!(phase_before == RESET_PHASE && next == TRACK_PHASE) && !(phase_before == TRACK_PHASE && next == READ_PHASE)
                        && !(phase_before == READ_PHASE && next == RESET_PHASE))
                    fail({"phases out of order: ", order});
            end
            TRACK_PHASE: if (phase_cycles != TRACK_CYCLES || next != OPEN_PHASE) fail({"track phase: ", order});
            READ_PHASE:  if (phase_cycles != READ_CYCLES || next != OPEN_PHASE) fail({"read phase: ", order});
            RESET_PHASE: begin
                if (next != OPEN_PHASE) fail({"reset phase: ", order});
                if (phase_before == OPEN_PHASE && phase_cycles < RESET_CYCLES + 1)
                    fail({"reset phase too short: ", order});
            end
            default: ;
        endcase
    endtask

    always @(negedge reset_n) begin
        phase = NO_PHASE;
        phase_cycles = 0;
    end

    always @(negedge reset) dut_runs++;

    always @(negedge clk) if (comparing && reset_n === 1'b1) begin
        phase_t now;
        now = classify();
        if (now == OVERLAP) fail($sformatf("switch outputs overlap or are unknown: track %b read %b reset %b",
                                         track, read, reset));

        if (now == phase) begin
            phase_cycles++;
        end else begin
            if (phase != NO_PHASE && phase_whole) judge(now);
            if (phase == OPEN_PHASE && now == TRACK_PHASE) track_rise_time = $realtime - PERIOD / 2;
            phase_whole = phase != NO_PHASE;
            phase_before = phase;
            phase = now;
            phase_cycles = 1;
        end

        // Check valid against the read cycle count
        if (valid !== (phase == READ_PHASE && phase_cycles >= VALID_CYCLE))
            fail($sformatf("valid %b on cycle %0d of %s", valid, phase_cycles, phase_name(phase)));
    end

    // Place stimulus against the clock

    function automatic real edge_time(int index);
        return FIRST_EDGE + PERIOD * (index - 1);
    endfunction

    // Move an event off the clock edges, so that no input changes on an edge
    function automatic real clear_of_edges(real at);
        real half, offset;
        half = PERIOD / 2;
        offset = at - half * $floor(at / half);
        if (offset < GUARD || half - offset < GUARD) return at + 2 * GUARD;
        return at;
    endfunction

    task automatic wait_until(real at);
        at = clear_of_edges(at);
        if (at > $realtime) #(at - $realtime);
    endtask

    realtime trigger_rise_time;

    task automatic pulse(real rise_at, real width);
        wait_until(rise_at);
        trigger = 1'b1;
        trigger_rise_time = $realtime;
        wait_until(rise_at + width);
        trigger = 1'b0;
    endtask

    // Wait for the model to start a run after the given count
    task automatic wait_run(int runs_before);
        int cycles;
        cycles = 0;
        while (model_runs == runs_before && cycles < 20) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        if (model_runs == runs_before) fail("no run started after a trigger in idle");
    endtask

    // Wait for any rise still in the synchroniser, then for the end of the run
    task automatic wait_idle();
        int cycles;
        repeat (SYNC_STAGES + 2) @(negedge clk);
        cycles = 0;
        while (!(model_idle() && trigger === 1'b0) && cycles < 2 * RUN_CYCLES) begin
            @(negedge clk);
            cycles++;
        end
        repeat (SYNC_STAGES + 2) @(negedge clk);
        if (!model_idle()) fail("machine still busy after two run lengths");
    endtask

    // Open and close a case

    string case_name;
    int case_failures, case_mismatches, case_model_runs, case_dut_runs;
    int cases = 0;

    task automatic begin_case(string name);
        case_name = name;
        case_failures = failures;
        case_mismatches = mismatches;
        case_model_runs = model_runs;
        case_dut_runs = dut_runs;
        $display("case %s", name);
    endtask

    task automatic end_case(int expected_runs);
        int runs, seen;
        wait_idle();
        runs = model_runs - case_model_runs;
        seen = dut_runs - case_dut_runs;
        if (seen != runs) fail($sformatf("sequencer ran %0d times, model %0d", seen, runs));
        if (expected_runs >= 0 && runs != expected_runs)
            fail($sformatf("%0d runs where the case expects %0d", runs, expected_runs));
        cases++;
        $display("  %0d runs, %0d mismatched cycles, %0d failures", runs, mismatches - case_mismatches,
                 failures - case_failures);
    endtask

    // Check the delay from a trigger's rise to track
    task automatic check_latency();
        real latency;
        latency = track_rise_time - trigger_rise_time;
        if (latency <= (SYNC_STAGES + 2) * PERIOD || latency >= (SYNC_STAGES + 3) * PERIOD)
            fail($sformatf("track rose %0.3f ns after the trigger", latency));
    endtask

    // Start a run with a trigger placed against the next edges
    task automatic start_run(real offset, real width);
        int runs_before;
        runs_before = model_runs;
        pulse(edge_time(edge_count + 2) + offset, width);
        wait_run(runs_before);
    endtask

    // Send triggers from the first to the last output cycle of a run, which must all be ignored
    task automatic ignored_triggers(string name, int first, int last, int stride, real width);
        begin_case({"triggers during ", name});
        start_run(11.0, 60.0);
        for (int cycle = first; cycle <= last; cycle += stride)
            pulse(edge_time(run_start + cycle) + 3.7 + ((cycle * 79) % 430) / 10.0, width);
        end_case(1);
    endtask

    // Assert reset_n in an output cycle of a run, or in idle for cycle 0, then run once more
    task automatic reset_in_phase(string name, int cycle, real assert_offset, real hold_cycles,
                                  real release_offset);
        int at_edge;
        begin_case({"reset_n asserted in ", name});
        at_edge = edge_count + 4;
        if (cycle > 0) begin
            start_run(17.3, 120.0);
            at_edge = run_start + cycle;
        end

        wait_until(edge_time(at_edge) + assert_offset);
        $display("  reset_n falls with track read reset valid at %b", {track, read, reset, valid});
        reset_n = 1'b0;
        #1;
        if ({track, read, reset, valid} !== IDLE_OUT)
            fail($sformatf("outputs %b 1 ns after reset_n fell", {track, read, reset, valid}));

        wait_until(edge_time(at_edge) + assert_offset + hold_cycles * PERIOD + release_offset);
        reset_n = 1'b1;
        repeat (6) @(negedge clk);
        if ({track, read, reset, valid} !== IDLE_OUT) fail("not idle after the release");

        start_run(31.9, 75.0);
        end_case(cycle > 0 ? 2 : 1);
    endtask

    // Pulse reset_n with trigger high at the first sample after the release, which must start nothing,
    // then drop trigger and raise it again for exactly one run. Times are from an edge two cycles ahead.
    task automatic level_at_release(real trigger_at, real release_at, int hold_cycles, real rise_offset);
        int anchor, runs_before, dut_before;
        anchor = edge_count + 2;
        runs_before = model_runs;
        dut_before = dut_runs;

        wait_until(edge_time(anchor) + 7.0);
        reset_n = 1'b0;
        if (trigger_at < release_at) begin
            wait_until(edge_time(anchor) + trigger_at);
            trigger = 1'b1;
            wait_until(edge_time(anchor) + release_at);
            reset_n = 1'b1;
        end else begin
            wait_until(edge_time(anchor) + release_at);
            reset_n = 1'b1;
            wait_until(edge_time(anchor) + trigger_at);
            trigger = 1'b1;
        end
        wait_until(edge_time(anchor + 3 + hold_cycles) + 20.0);
        if (model_runs != runs_before || dut_runs != dut_before)
            fail($sformatf("trigger high from %0.2f ns with the release at %0.2f ns started a run",
                           trigger_at, release_at));

        trigger = 1'b0;
        repeat (3) @(negedge clk);
        pulse(edge_time(edge_count + 2) + rise_offset, 80.0);
        wait_run(runs_before);
        wait_idle();
        check_latency();
        if (model_runs - runs_before != 1 || dut_runs - dut_before != 1)
            fail($sformatf("rise after a held trigger gave %0d runs, model %0d", dut_runs - dut_before,
                           model_runs - runs_before));
    endtask

    // Run the cases

    initial begin
        int seed, runs_before;
        real offsets[$];
        real rise, gap, width;

        seed = 1791;

        reset_n = 1'b0;
        #137.3 reset_n = 1'b1;
        comparing = 1'b1;
        repeat (10) @(negedge clk);

        begin_case("isolated triggers");
        offsets = '{200.0, 1000.0, 5300.0, 60.0};
        foreach (offsets[i]) begin
            pulse(edge_time(edge_count + 2) + 11.7 + 9.1 * i, offsets[i]);
            wait_idle();
            check_latency();
        end
        end_case(4);

        begin_case("60 ns triggers against the clock");
        offsets = '{0.01, 1.0, 9.5, 17.2, 24.99, 25.01, 33.3, 41.7, 48.0, 49.99};
        foreach (offsets[i]) begin
            pulse(edge_time(edge_count + 2) + offsets[i], 60.0);
            wait_idle();
            check_latency();
        end
        end_case(offsets.size());

        // Output cycles of a run: 1, 50 and 91 open, 2 to 49 track, 51 to 90 read, 92 to 99 reset
        ignored_triggers("the open cycle before track", 1, 1, 1, 60.0);
        ignored_triggers("track", 2, 49, 5, 60.0);
        ignored_triggers("track, 300 ns wide", 3, 40, 9, 300.0);
        ignored_triggers("the open cycle before read", 50, 50, 1, 60.0);
        ignored_triggers("read", 51, 90, 4, 60.0);
        ignored_triggers("read, 500 ns wide", 52, 80, 12, 500.0);
        ignored_triggers("the open cycle before reset", 91, 91, 1, 60.0);
        ignored_triggers("reset", 92, 96, 2, 60.0);

        // A trigger that is still high as the machine returns to idle has no new rise
        begin_case("trigger held high past the end of a run");
        start_run(29.0, 6000.0);
        end_case(1);

        // A rise sampled two edges before the idle cycle is lost, one after it starts the next run
        begin_case("back-to-back triggers at the return to idle");
        for (int step = 0; step < 8; step++) begin
            int start;
            runs_before = model_runs;
            start_run(14.0, 60.0);
            start = run_start;
            rise = edge_time(start + 96) + 3.1 + 25.0 * step;
            pulse(rise, 60.0);
            wait_idle();
            if ((model_runs - runs_before == 2) != (rise > edge_time(start + 97)))
                fail($sformatf("second trigger %0.1f ns after edge 96 of the run gave %0d runs",
                               rise - edge_time(start + 96), model_runs - runs_before));
        end
        end_case(14);

        begin_case("triggers every 100 cycles");
        rise = edge_time(edge_count + 2) + 19.0;
        for (int i = 0; i < 6; i++) pulse(rise + i * (RUN_CYCLES + 1) * PERIOD + PERIOD * i / 6.0, 60.0);
        end_case(6);

        reset_in_phase("idle", 0, 12.0, 3, 7.7);
        reset_in_phase("the open cycle before track", 1, 27.5, 3, 14.1);
        reset_in_phase("track", 21, 3.3, 4, 25.02);
        reset_in_phase("the open cycle before read", 50, 40.0, 2, 33.0);
        reset_in_phase("read before valid", 53, 18.2, 3, 49.8);
        reset_in_phase("read with valid high", 71, 44.9, 5, 0.4);
        reset_in_phase("the open cycle before reset", 91, 30.0, 3, 21.0);
        reset_in_phase("reset", 95, 9.9, 3, 40.09);
        reset_in_phase("track, for less than a cycle", 31, 5.0, 0, 15.0);

        // A trigger high across the reset release reads as a level
        begin_case("trigger high across the reset release");
        wait_until(edge_time(edge_count + 2) + 12.0);
        reset_n = 1'b0;
        wait_until(edge_time(edge_count + 1) + 30.0);
        trigger = 1'b1;
        trigger_rise_time = $realtime;
        wait_until(edge_time(edge_count + 3) + 21.0);
        reset_n = 1'b1;
        wait_until(edge_time(edge_count + 4) + 5.0);
        trigger = 1'b0;
        end_case(0);

        // Trigger rises one cycle after reset_n falls and is held across the release
        begin_case("trigger held high through the reset release, then raised again");
        offsets = '{0.01, 4.0, 12.5, 24.99, 25.01, 31.0, 44.4, 49.99};
        foreach (offsets[i])
            level_at_release(PERIOD + 3.0 + 5.3 * i, 3 * PERIOD + offsets[i], 12 + 9 * i, 1.0 + 6.1 * i);
        end_case(offsets.size());

        // The first trigger sample after the release is taken on its third rising clock edge
        begin_case("trigger raised between the reset release and its first sample");
        offsets = '{3.0, 41.0, 62.5, 88.0, 99.9};
        foreach (offsets[i]) level_at_release(4 * PERIOD + offsets[i], 3 * PERIOD + 10.0, 10, 17.0);
        end_case(offsets.size());

        begin_case("random trigger stream");
        for (int i = 0; i < RANDOM_PULSES; i++) begin
            gap = 60.0 + ($unsigned($random(seed)) % 7000000) / 1000.0;
            if ($unsigned($random(seed)) % 2) width = 60.0 + ($unsigned($random(seed)) % 240000) / 1000.0;
            else width = 60.0 + ($unsigned($random(seed)) % 6000000) / 1000.0;
            pulse($realtime + gap, width);
        end
        end_case(-1);

        $display("%0d cases, %0d cycles, %0d runs", cases, edge_count, model_runs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
