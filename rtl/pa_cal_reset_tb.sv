`timescale 1ns / 1ps

module pa_cal_reset_tb;

    localparam real PERIOD_NS = 125.0;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic en = 1'bx;
    logic cmp = 1'bx;
    logic valid = 1'bx;
    logic [5:0] code;
    logic cmp_clk;
    logic done;

    pa_cal dut (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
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

    initial begin
        // supplies up, inputs unknown, the reset asserted before the clock starts
        #5 rst_n = 1'b0;
        #1 sample("before the first clock edge");

        fork
            forever #(PERIOD_NS / 2) clk = ~clk;
        join_none

        // the comparator is unpowered and en undriven while the reset is held
        repeat (4) begin
            @(negedge clk);
            sample("in reset");
        end

        // release with en low and the comparator still unknown
        en = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (16) begin
            @(negedge clk);
            sample("idle after reset");
        end

        // one search with the comparator up
        valid = 1'b1;
        cmp = 1'b0;
        en = 1'b1;
        repeat (72) begin
            @(negedge clk);
            cmp = ~cmp;
            sample("in a search");
        end

        // reset again during a search
        en = 1'b0;
        repeat (4) @(negedge clk);
        en = 1'b1;
        repeat (30) @(negedge clk);
        rst_n = 1'b0;
        cmp = 1'bx;
        valid = 1'bx;
        #1 sample("at once after a reset in a search");
        repeat (3) begin
            @(negedge clk);
            sample("in the second reset");
        end

        $display("summary samples %0d unknowns %0d", samples, unknowns);
        $finish;
    end

endmodule
