`timescale 1ns / 1ps

module pa_cal_reset_tb;

    localparam real PERIOD_NS = 125.0;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic en = 1'bx;
    logic pd = 1'bx;
    logic lp = 1'bx;
    logic cmp = 1'bx;
    logic valid = 1'bx;
    logic [5:0] code;
    logic cmp_clk;
    logic done;

    pa_cal dut (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .pd(pd),
        .lp(lp),
        .cmp(cmp),
        .valid(valid),
        .code(code),
        .cmp_clk(cmp_clk),
        .done(done)
    );

    int samples = 0;
    int unknowns = 0;

    task automatic sample(input string phase);
        logic [7:0] outputs;
        outputs = {code, cmp_clk, done};
        samples++;
        for (int k = 0; k < 8; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) begin
                unknowns++;
                $display("unknown output bit %0d (%b) %s at %0.1f ns", k, outputs, phase, $realtime);
            end
    endtask

    task automatic sample_for(input int cycles, input string phase);
        repeat (cycles) begin
            @(negedge clk);
            sample(phase);
        end
    endtask

    initial begin
        // supplies up, inputs unknown, the reset asserted before the clock starts
        #5 rst_n = 1'b0;
        #1 sample("before the first clock edge");

        fork
            forever #(PERIOD_NS / 2) clk = ~clk;
        join_none

        // each combination of pd and lp: the comparator unpowered and en undriven while the reset is held, pd and lp
        // unknown for its first cycles
        for (int mode = 0; mode < 4; mode++) begin
            sample_for(2, $sformatf("in reset, pd and lp unknown, before mode %0d", mode));
            pd = mode[1];
            lp = mode[0];
            sample_for(3, $sformatf("in reset, pd %b lp %b", pd, lp));

            // release with en low and the comparator still unknown, then any sleep ends
            en = 1'b0;
            @(negedge clk);
            rst_n = 1'b1;
            sample_for(16, $sformatf("idle after reset, pd %b lp %b", pd, lp));
            pd = 1'b0;
            sample_for(8, $sformatf("idle after pd, lp %b", lp));

            // one search with the comparator up, through any wake wait
            valid = 1'b1;
            cmp = 1'b0;
            en = 1'b1;
            repeat (90) begin
                @(negedge clk);
                cmp = ~cmp;
                sample($sformatf("in a search, lp %b", lp));
            end

            // reset again during a search, every input but the clock unknown
            en = 1'b0;
            repeat (4) @(negedge clk);
            en = 1'b1;
            repeat (30) @(negedge clk);
            rst_n = 1'b0;
            en = 1'bx;
            pd = 1'bx;
            lp = 1'bx;
            cmp = 1'bx;
            valid = 1'bx;
            #1 sample("at once after a reset in a search");
            sample_for(3, "in the second reset");
        end

        $display("summary samples %0d unknowns %0d", samples, unknowns);
        $finish;
    end

endmodule
