// Co-simulation top for d_cosim

`timescale 1ns / 1ps

// vlnggen reorders ports, so the top has one input and one output vector; a
// testbench can set the start wait through vlnggen's -G option
module pukari_cal_cosim #(
    parameter int WAIT_CYCLES = 9
) (
    input  wire [8:0]  din,
    output wire [17:0] dout
);

    pukari_cal #(.WAIT_CYCLES(WAIT_CYCLES)) cal (
        .clk     (din[0]),
        .rst_n   (din[1]),
        .comp    (din[2]),
        .thr_set (din[8:3]),
        .trim    (dout[5:0]),
        .half    (dout[6]),
        .thr     (dout[12:7]),
        .cal     (dout[13]),
        .done    (dout[14]),
        .at_limit(dout[15]),
        .quarter (dout[16]),
        .bypass  (dout[17])
    );

endmodule
