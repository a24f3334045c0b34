// Power-up and range sequencing for the switched-capacitor biquad.
`timescale 1ns / 1ps

module biquad_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic rng_in,
    output logic pu,
    output logic pug,
    output logic rng
);

    localparam logic RANGE_L = 1'b1;
    localparam int RESET_CYCLES = 4;
    localparam int CHANGE_CYCLES = 16;
    localparam int GATE_CYCLES_RESET = 2;   // pug stays high this long after pu falls
    localparam int GATE_CYCLES_CHANGE = 8;

    logic       rng_meta;     // first synchroniser stage
    logic [4:0] remaining;    // cycles left with pug asserted
    logic [4:0] gate_cycles;  // pug cycles after pu in the running count

    // The summing nodes take about 400 ns to reach their clocked operating point after pu falls.
    // After reset the clock runs at 5 MHz in L, so 2 cycles. A range change can be made while the
    // clock still runs at 20 MHz, so every count started by a change holds pug for 8 cycles.

    // SYNCHRONISER AND SEQUENCER
    // rng is the second synchroniser stage, so a change restarts the count on the edge that moves rng.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rng_meta    <= RANGE_L;
            rng         <= RANGE_L;
            remaining   <= 5'(RESET_CYCLES + GATE_CYCLES_RESET);
            gate_cycles <= 5'(GATE_CYCLES_RESET);
            pu          <= 1'b1;
            pug         <= 1'b1;
        end else begin
            rng_meta <= rng_in;
            if (rng_meta != rng) begin
                rng         <= rng_meta;
                remaining   <= 5'(CHANGE_CYCLES + GATE_CYCLES_CHANGE);
                gate_cycles <= 5'(GATE_CYCLES_CHANGE);
                pu          <= 1'b1;
                pug         <= 1'b1;
            end else if (remaining != 0) begin
                remaining <= remaining - 5'd1;
                pu        <= (remaining > gate_cycles + 5'd1);
                pug       <= (remaining != 5'd1);
            end
        end
    end

endmodule
