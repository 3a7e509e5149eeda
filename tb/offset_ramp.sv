// Offset bench ramp control

`timescale 1ns / 1ps

// The ramp seeks the trip point fast in the direction that q asks for, runs
// on past it, waits, and then crosses it slowly once each way. A q that has
// flipped back by the end of the wait starts the seek again. Every change of
// slope falls on a rising clock edge.
module offset_ramp #(
    parameter int OVER_CYCLES = 2,
    parameter int HOLD_CYCLES = 6,
    parameter int PASS_CYCLES = 6
) (
    input  logic clk,
    input  logic start,
    input  logic q,
    output logic rise,
    output logic fall,
    output logic fast,
    output logic done
);

    typedef enum logic [2:0] {IDLE, SEEK, OVER, HOLD, FIRST, PASS, SECOND, DONE} state_t;

    localparam int LONGEST = HOLD_CYCLES > PASS_CYCLES ? HOLD_CYCLES : PASS_CYCLES;
    localparam int WIDTH = $clog2((LONGEST > OVER_CYCLES ? LONGEST : OVER_CYCLES) + 1);

    state_t state = IDLE;
    logic upward = 1'b0;
    logic [WIDTH-1:0] count = '0;

    // Step through the sweep on each rising clock edge
    // q reads high when the ramp is above the trip point, so a move that
    // reaches the far side sees q equal to its own direction.
    always_ff @(posedge clk) begin
        case (state)
            IDLE:
                if (start) begin
                    state  <= SEEK;
                    upward <= !q;
                end
            SEEK:
                if (q == upward) begin
                    state <= OVER;
                    count <= WIDTH'(OVER_CYCLES - 1);
                end
            OVER:
                if (count == '0) begin
                    state <= HOLD;
                    count <= WIDTH'(HOLD_CYCLES - 1);
                end else begin
                    count <= count - 1'b1;
                end
            HOLD:
                if (count != '0) begin
                    count <= count - 1'b1;
                end else if (q == upward) begin
                    state  <= FIRST;
                    upward <= !upward;
                end else begin
                    state  <= SEEK;
                    upward <= !q;
                end
            FIRST:
                if (q == upward) begin
                    state <= PASS;
                    count <= WIDTH'(PASS_CYCLES - 1);
                end
            PASS:
                if (count == '0) begin
                    state  <= SECOND;
                    upward <= !upward;
                end else begin
                    count <= count - 1'b1;
                end
            SECOND:
                if (q == upward) state <= DONE;
            default:
                state <= DONE;
        endcase
    end

    // Decode the slope
    logic moving;
    assign moving = state == SEEK || state == OVER || state == FIRST || state == PASS || state == SECOND;
    assign rise = moving && upward;
    assign fall = moving && !upward;
    assign fast = state == SEEK || state == OVER;
    assign done = state == DONE;

endmodule
