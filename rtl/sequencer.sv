// Peak detector sequencer

`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic reset_n,
    input  logic trigger,
    output logic track,
    output logic read,
    output logic reset,
    output logic valid
);

    localparam int TRACK_CYCLES = 48;
    localparam int READ_CYCLES  = 40;
    localparam int RESET_CYCLES = 8;
    localparam int VALID_FROM   = 9;

    typedef enum logic [2:0] {
        IDLE,
        OPEN_TRACK,
        TRACK,
        OPEN_READ,
        READ,
        OPEN_RESET,
        RESET
    } state_t;

    state_t     state;
    logic [5:0] count;
    logic [1:0] reset_sync;
    logic [2:0] trigger_sync;
    logic       rst_n;
    logic       trigger_rise;

    // Release reset in step with the clock
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) reset_sync <= 2'b00;
        else          reset_sync <= {reset_sync[0], 1'b1};
    end
    assign rst_n = reset_sync[1];

    // Synchronise trigger and find its rising edge
    // The flops are set in reset because a trigger already high at the release must read as a level.
    // Only a rise after the first sample starts an event.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) trigger_sync <= 3'b111;
        else        trigger_sync <= {trigger_sync[1:0], trigger};
    end
    assign trigger_rise = trigger_sync[1] && !trigger_sync[2];

    // Step through the phases
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
        end else begin
            count <= count + 6'd1;
            case (state)
                IDLE: begin
                    count <= '0;
                    if (trigger_rise) state <= OPEN_TRACK;
                end
                OPEN_TRACK: begin
                    state <= TRACK;
                    count <= '0;
                end
                TRACK: if (count == 6'(TRACK_CYCLES - 1)) state <= OPEN_READ;
                OPEN_READ: begin
                    state <= READ;
                    count <= '0;
                end
                READ: if (count == 6'(READ_CYCLES - 1)) state <= OPEN_RESET;
                OPEN_RESET: begin
                    state <= RESET;
                    count <= '0;
                end
                RESET: if (count == 6'(RESET_CYCLES - 1)) state <= IDLE;
                default: state <= IDLE;
            endcase
        end
    end

    // Register the outputs, one cycle behind the state
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            track <= 1'b0;
            read  <= 1'b0;
            reset <= 1'b1;
            valid <= 1'b0;
        end else begin
            track <= state == TRACK;
            read  <= state == READ;
            reset <= state == IDLE || state == RESET;
            valid <= state == READ && count >= 6'(VALID_FROM - 1);
        end
    end

endmodule
