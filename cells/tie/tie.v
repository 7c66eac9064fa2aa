// FSCL constant: Y at the high level, Y_N at the low level.
`timescale 1ns / 1ps
module tie (Y, Y_N);
    output Y, Y_N;

    assign Y = 1'b1;
    assign Y_N = 1'b0;
endmodule
