// Reset test of biquad_ctrl: no output may be unknown from the first assertion of rst_n on.
`timescale 1ns / 1ps

module biquad_ctrl_reset_tb;

    localparam logic RANGE_L = 1'b1;
    localparam logic RANGE_H = 1'b0;
    localparam int RUN_EDGES = 40;

    logic clk = 1'b0;
    logic clock_on = 1'b0;
    logic rst_n;
    logic rng_in;
    logic pu, pug, rng;

    realtime half_period = 100.0;
    logic watching = 1'b0;
    int unknown = 0;
    int samples = 0;

    biquad_ctrl dut (.clk(clk), .rst_n(rst_n), .rng_in(rng_in), .pu(pu), .pug(pug), .rng(rng));

    always #(half_period) if (clock_on) clk = ~clk;

    // CHECKS
    task automatic sample(input string where);
        samples = samples + 1;
        if ((^{pu, pug, rng}) === 1'bx) begin
            unknown = unknown + 1;
            if (unknown <= 20)
                $display("%t %s: pu pug rng %b%b%b", $realtime, where, pu, pug, rng);
        end
    endtask

    always @(posedge clk) if (watching) #1 sample("after a rising edge");
    always @(negedge clk) if (watching) sample("after a falling edge");
    always @(rst_n) if (watching) #1 sample("after rst_n moved");

    // One reset with the clock stopped and rng_in unknown, then a clocked run in the given range.
    task automatic reset_and_run(input logic range, input realtime half);
        clock_on = 1'b0;
        rng_in = 1'bx;
        #50 rst_n = 1'b0;
        watching = 1'b1;
        #50 sample("in reset, clock stopped");
        half_period = half;
        clock_on = 1'b1;
        repeat (3) @(posedge clk);
        #(half / 2) rng_in = range;
        repeat (2) @(posedge clk);
        #(half / 2) rst_n = 1'b1;
        repeat (RUN_EDGES) @(posedge clk);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        // POWER-UP
        // Flops and inputs start unknown, and nothing is sampled before rst_n first falls.
        reset_and_run(RANGE_L, 100.0);
        reset_and_run(RANGE_H, 25.0);

        // RESET DURING A COUNT
        #(half_period / 2) rng_in = RANGE_L;
        repeat (5) @(posedge clk);
        #(half_period / 2) rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #(half_period / 2) rst_n = 1'b1;
        repeat (RUN_EDGES) @(posedge clk);

        $display("sampled %0d times", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
