`timescale 1ns / 1ps
module kolstep_trim_sar_cosim (input logic [9:0] din, output logic [6:0] dout);
    kolstep_trim_sar sar (
        .clk(din[9]), .rst_n(din[8]), .trim_start(din[7]), .trim_load(din[6]),
        .trim_in(din[5:1]), .cmp(din[0]),
        .trim_code(dout[6:2]), .half(dout[1]), .trim_done(dout[0]));
endmodule
