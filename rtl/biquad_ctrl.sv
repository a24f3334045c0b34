// Power-up and range sequencing for the switched-capacitor biquad.
`timescale 1ns / 1ps

module biquad_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic rng_in,
    output logic pu,
    output logic rng
);

    localparam logic RANGE_L = 1'b1;
    localparam int RESET_CYCLES = 4;
    localparam int CHANGE_CYCLES = 16;

    logic       rng_meta;   // first synchroniser stage
    logic [4:0] remaining;  // cycles left with pu asserted

    // SYNCHRONISER AND SEQUENCER
    // rng is the second synchroniser stage, so a change restarts the count on the edge that moves rng.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rng_meta  <= RANGE_L;
            rng       <= RANGE_L;
            remaining <= 5'(RESET_CYCLES);
            pu        <= 1'b1;
        end else begin
            rng_meta <= rng_in;
            if (rng_meta != rng) begin
                rng       <= rng_meta;
                remaining <= 5'(CHANGE_CYCLES);
                pu        <= 1'b1;
            end else if (remaining != 0) begin
                remaining <= remaining - 5'd1;
                pu        <= (remaining != 5'd1);
            end
        end
    end

endmodule
