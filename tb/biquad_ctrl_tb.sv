// Self-checking bench of biquad_ctrl against a cycle model of its power-up sequence.
`timescale 1ns / 1ps

module biquad_ctrl_tb;

    localparam logic RANGE_L = 1'b1;
    localparam logic RANGE_H = 1'b0;
    localparam int SEED = 20261;
    localparam int GLITCHES = 400;

    // Rising edges from the start of a count to the fall of each output
    localparam int PU_EDGES_RESET = 4;
    localparam int PUG_EDGES_RESET = 6;
    localparam int PU_EDGES_CHANGE = 16;
    localparam int PUG_EDGES_CHANGE = 24;
    localparam int SYNC_EDGES = 2;
    localparam int SETTLE_EDGES = PUG_EDGES_CHANGE + SYNC_EDGES + 4;

    logic clk = 1'b0;
    logic rst_n;
    logic rng_in;
    logic pu, pug, rng;

    realtime half_period = 100.0;
    int seed = SEED;
    int failures = 0;
    int compared = 0;
    int glitches_on_edge = 0;

    biquad_ctrl dut (.clk(clk), .rst_n(rst_n), .rng_in(rng_in), .pu(pu), .pug(pug), .rng(rng));

    always #(half_period) clk = ~clk;

    // REFERENCE MODEL
    // Both synchroniser stages sample like any flop, so a glitch on rng_in reaches the first stage
    // exactly when it spans a rising edge. The change count is timed from the edge that moves rng.
    logic model_first, model_rng;
    int model_edges;
    int model_pu_edges, model_pug_edges;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_first = RANGE_L;
            model_rng = RANGE_L;
            model_edges = 0;
            model_pu_edges = PU_EDGES_RESET;
            model_pug_edges = PUG_EDGES_RESET;
        end else begin
            if (model_first != model_rng) begin
                model_rng = model_first;
                model_edges = 0;
                model_pu_edges = PU_EDGES_CHANGE;
                model_pug_edges = PUG_EDGES_CHANGE;
            end else if (model_edges < PUG_EDGES_CHANGE) begin
                model_edges = model_edges + 1;
            end
            model_first = rng_in;
        end
    end

    function automatic logic [2:0] expected();
        return {model_edges < model_pu_edges, model_edges < model_pug_edges, model_rng};
    endfunction

    // CHECKS
    task automatic check(input string where);
        compared = compared + 1;
        if ({pu, pug, rng} !== expected()) begin
            failures = failures + 1;
            if (failures <= 20)
                $display("%t %s: pu pug rng %b%b%b, expected %b", $realtime, where, pu, pug, rng, expected());
        end
    endtask

    always @(negedge clk) if (rst_n !== 1'bx) check("cycle");

    // The last fall counts, because a change can find pu and pug already low.
    task automatic expect_fall(input string what, input int pu_edges, input int pug_edges);
        int pu_fall = -1;
        int pug_fall = -1;
        logic pu_before = pu;
        logic pug_before = pug;
        for (int edge_count = 1; edge_count <= SETTLE_EDGES; edge_count++) begin
            @(posedge clk);
            @(negedge clk);
            if (pu_before !== 1'b0 && pu === 1'b0) pu_fall = edge_count;
            if (pug_before !== 1'b0 && pug === 1'b0) pug_fall = edge_count;
            pu_before = pu;
            pug_before = pug;
        end
        if (pu !== 1'b0 || pug !== 1'b0) pu_fall = -1;
        if (pu_fall != pu_edges || pug_fall != pug_edges) begin
            failures = failures + 1;
            $display("%s: pu fell after %0d edges and pug after %0d, expected %0d and %0d",
                     what, pu_fall, pug_fall, pu_edges, pug_edges);
        end
    endtask

    // STIMULUS
    // Every change of rst_n and rng_in lands between clock edges, at a whole nanosecond.
    function automatic int period_ns();
        return int'(2.0 * half_period);
    endfunction

    task automatic set_clock(input logic range);
        @(negedge clk);
        half_period = (range == RANGE_L) ? 100.0 : 25.0;
    endtask

    task automatic after_edge(input int delay_ns);
        @(posedge clk);
        #(delay_ns);
    endtask

    task automatic reset_into(input logic range);
        after_edge(period_ns() / 3);
        rst_n = 1'b0;
        rng_in = range;
        #1 check("reset asserted");
        repeat (3) @(posedge clk);
        #(period_ns() / 4) rst_n = 1'b1;
    endtask

    task automatic settle();
        repeat (SETTLE_EDGES) @(posedge clk);
    endtask

    // A hold of no edges makes a reset pulse shorter than a clock.
    task automatic reset_mid_count(input int delay_edges);
        int hold_edges = $urandom(seed) % 4;
        int assert_ns = 2 + $urandom(seed) % (period_ns() / 2);
        int release_ns = assert_ns + 2 + $urandom(seed) % (period_ns() - assert_ns - 3);
        after_edge(0);
        repeat (delay_edges) @(posedge clk);
        #(assert_ns) rst_n = 1'b0;
        #1 check("reset asserted in a count");
        rng_in = $urandom(seed) % 2;
        if (hold_edges == 0) begin
            #(release_ns - assert_ns - 1) rst_n = 1'b1;
        end else begin
            repeat (hold_edges) @(posedge clk);
            #(release_ns) rst_n = 1'b1;
        end
        settle();
    endtask

    // A glitch that starts delay_ns after an edge and lasts width_ns, both short of a period.
    task automatic glitch(input int delay_ns, input int width_ns);
        after_edge(delay_ns);
        if (delay_ns + width_ns >= period_ns()) glitches_on_edge = glitches_on_edge + 1;
        rng_in = ~rng_in;
        #(width_ns) rng_in = ~rng_in;
    endtask

    initial begin
        logic first_range;

        $timeformat(-9, 1, " ns", 0);
        rng_in = RANGE_L;
        #1 rst_n = 1'b0;
        #1 check("reset at start");

        // COUNTS AFTER RESET
        // With rng_in at H the reset count is cut by the change to H two edges after the release.
        set_clock(RANGE_L);
        reset_into(RANGE_L);
        expect_fall("reset in L", PU_EDGES_RESET, PUG_EDGES_RESET);
        set_clock(RANGE_H);
        reset_into(RANGE_H);
        expect_fall("reset in H", SYNC_EDGES + PU_EDGES_CHANGE, SYNC_EDGES + PUG_EDGES_CHANGE);

        // RANGE CHANGE AT EVERY PHASE OF A COUNT
        // The second change restarts the count wherever it lands, so pu and pug must fall a full
        // change count after the edge that moves rng the second time.
        for (int phase = 0; phase <= PUG_EDGES_RESET + 1; phase++) begin
            set_clock(RANGE_L);
            reset_into(RANGE_L);
            repeat (phase) @(posedge clk);
            #(period_ns() / 2) rng_in = RANGE_H;
            expect_fall($sformatf("change %0d edges into the reset count", phase),
                        SYNC_EDGES + PU_EDGES_CHANGE, SYNC_EDGES + PUG_EDGES_CHANGE);
        end
        for (int direction = 0; direction < 2; direction++) begin
            first_range = direction ? RANGE_H : RANGE_L;
            for (int phase = 0; phase <= PUG_EDGES_CHANGE + SYNC_EDGES + 1; phase++) begin
                set_clock(first_range);
                reset_into(first_range);
                settle();
                after_edge(period_ns() / 4);
                rng_in = ~first_range;
                repeat (phase) @(posedge clk);
                #(period_ns() / 2) rng_in = first_range;
                settle();
            end
        end

        // SHORT GLITCHES ON RNG_IN
        // A glitch that spans a rising edge is taken by the first stage here, so rng moves for one
        // cycle and back and the count restarts twice. One that lies between two edges is never
        // seen. In silicon a glitch close to an edge can resolve either way, and both outcomes end
        // with rng at rng_in and a full change count, but the bench expects the outcome that the
        // zero-delay flops give. Edge cases come first: one just across an edge, and one that
        // fills a period between two edges.
        set_clock(RANGE_H);
        reset_into(RANGE_H);
        settle();
        glitch(period_ns() - 1, 2);
        settle();
        glitch(1, period_ns() - 2);
        settle();
        for (int count = 0; count < GLITCHES; count++) begin
            int delay_ns, width_ns;
            if (count == GLITCHES / 2) begin
                set_clock(RANGE_L);
                reset_into(RANGE_L);
            end
            repeat ($urandom(seed) % (SETTLE_EDGES + 4)) @(posedge clk);
            delay_ns = 1 + $urandom(seed) % (period_ns() - 1);
            width_ns = 1 + $urandom(seed) % (period_ns() - 1);
            if (delay_ns + width_ns == period_ns()) width_ns = width_ns - 1;
            if (width_ns > 0) glitch(delay_ns, width_ns);
        end
        settle();

        // RESET IN THE MIDDLE OF A COUNT
        for (int phase = 0; phase <= PUG_EDGES_RESET + 1; phase++) begin
            set_clock(RANGE_L);
            reset_into(RANGE_L);
            reset_mid_count(phase);
        end
        for (int phase = 0; phase <= PUG_EDGES_CHANGE + SYNC_EDGES + 1; phase++) begin
            set_clock(RANGE_H);
            reset_into(RANGE_L);
            settle();
            after_edge(period_ns() / 4);
            rng_in = RANGE_H;
            reset_mid_count(phase);
        end

        $display("compared %0d cycles, %0d of %0d glitches spanned a rising edge", compared, glitches_on_edge, GLITCHES + 2);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
