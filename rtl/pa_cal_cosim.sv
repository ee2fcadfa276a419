`timescale 1ns / 1ps

// single input and output vectors for ngspice's d_cosim
module pa_cal_cosim (
    input  wire [6:0] din,
    output wire [7:0] dout
);

    wire [5:0] code;
    wire cmp_clk;
    wire done;

    pa_cal calibration (
        .clk(din[6]),
        .rst_n(din[5]),
        .en(din[4]),
        .pd(din[3]),
        .lp(din[2]),
        .cmp(din[1]),
        .valid(din[0]),
        .code(code),
        .cmp_clk(cmp_clk),
        .done(done)
    );

    assign dout = {code, cmp_clk, done};

endmodule
