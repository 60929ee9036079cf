// Sequencer reset test

`timescale 1ns / 1ps

module sequencer_reset_lane #(
    parameter int LANE = 0,
    parameter int CYCLES = 500
) (
    input  logic clk,
    output int   unknown,
    output int   samples,
    output int   runs,
    output bit   done
);

    // Reset asserted, trigger settled and reset released in ns, with rising clock edges at 25 ns plus
    // multiples of 50 ns, and the trigger level that follows its unknown start
    real assert_times [8]  = '{0.0, 3.0, 80.0, 0.0, 41.0, 12.0, 0.0, 140.0};
    real known_times [8]   = '{273.0, 520.0, 336.0, 424.0, 505.0, 400.0, 1274.0, 700.0};
    real release_times [8] = '{275.002, 528.1, 337.5, 424.998, 475.002, 612.4, 1274.998, 716.9};
    bit  levels [8]        = '{1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1};

    logic reset_n, trigger;
    logic track, read, reset, valid;
    bit counting = 1'b0;

    sequencer dut (.*);

    initial begin
        unknown = 0;
        samples = 0;
        runs = 0;
        done = 1'b0;
    end

    // Hold reset from an unknown start and release it
    initial begin
        reset_n = 1'bx;
        #(assert_times[LANE]) reset_n = 1'b0;
        #(release_times[LANE] - $realtime) reset_n = 1'b1;
        counting = 1'b1;
    end

    // Leave trigger unknown until near the release, then send pulses
    initial begin
        trigger = 1'bx;
        #(known_times[LANE]) trigger = levels[LANE];
        #(release_times[LANE] + 120.3 - $realtime) trigger = 1'b0;
        #(433.1) trigger = 1'b1;
        #(60.2) trigger = 1'b0;
        #(1717.7) trigger = 1'b1;
        #(200.0) trigger = 1'b0;
        #(5911.3) trigger = 1'b1;
        #(3000.0) trigger = 1'b0;
        #(4444.4) trigger = 1'b1;
        #(61.0) trigger = 1'b0;
    end

    // Count unknown outputs on every edge after the release
    always @(posedge clk) if (counting && !done) begin
        if (track !== 1'b0 && track !== 1'b1) unknown++;
        if (read  !== 1'b0 && read  !== 1'b1) unknown++;
        if (reset !== 1'b0 && reset !== 1'b1) unknown++;
        if (valid !== 1'b0 && valid !== 1'b1) unknown++;
        samples++;
        if (samples == CYCLES) begin
            $display("lane %0d: released at %0.3f ns, %0d edges, %0d unknown samples, %0d runs",
                     LANE, release_times[LANE], samples, unknown, runs);
            done = 1'b1;
        end
    end

    always @(posedge track) if (counting) runs++;

endmodule

module sequencer_reset_tb;

    localparam int CYCLES = 500;
    localparam int LANES = 8;
    localparam int MAX_CYCLES = 2000;

    logic clk = 1'b0;
    int unknown [LANES];
    int samples [LANES];
    int runs [LANES];
    bit done [LANES];

    always #25 clk = ~clk;

    function automatic bit all_done();
        foreach (done[i]) if (!done[i]) return 1'b0;
        return 1'b1;
    endfunction

    for (genvar lane = 0; lane < LANES; lane++) begin : lanes
        sequencer_reset_lane #(.LANE(lane), .CYCLES(CYCLES)) bench (
            .clk(clk),
            .unknown(unknown[lane]),
            .samples(samples[lane]),
            .runs(runs[lane]),
            .done(done[lane])
        );
    end

    initial begin
        int total, edges;
        bit short;

        edges = 0;
        while (!all_done() && edges < MAX_CYCLES) begin
            @(posedge clk);
            edges++;
        end

        total = 0;
        short = 1'b0;
        foreach (unknown[i]) begin
            total += unknown[i];
            if (samples[i] != CYCLES || runs[i] == 0) begin
                $display("lane %0d took %0d of %0d samples and ran %0d times", i, samples[i], CYCLES, runs[i]);
                short = 1'b1;
            end
        end
        if (short) $fatal(1, "reset test incomplete");

        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
