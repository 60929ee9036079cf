// Sequencer trace for the datasheet

`timescale 1ns / 1ps

module sequencer_trace_tb;

    localparam real PERIOD_NS = 50.0;
    localparam int  CYCLES    = 124;

    logic clk = 1'b0;
    logic reset_n = 1'b0;
    logic trigger = 1'b0;
    logic track, read, reset, valid;

    sequencer dut (
        .clk(clk),
        .reset_n(reset_n),
        .trigger(trigger),
        .track(track),
        .read(read),
        .reset(reset),
        .valid(valid)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // Drive reset and one trigger away from the clock edges
    initial begin
        #(2.3 * PERIOD_NS) reset_n = 1'b1;
        #(4.0 * PERIOD_NS) trigger = 1'b1;
        #(2.0 * PERIOD_NS) trigger = 1'b0;
    end

    // Print the pins after each rising edge
    initial begin
        $display("cycle trigger track read reset valid state");
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(posedge clk);
            #1;
            $display("%0d %b %b %b %b %b %0d", cycle, trigger, track, read, reset, valid, dut.state);
        end
        $finish;
    end

endmodule
