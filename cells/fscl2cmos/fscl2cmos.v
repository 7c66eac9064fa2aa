// Output translator: the FSCL pair A, A_N to a 3.3 V CMOS output Y.
`timescale 1ns / 1ps
module fscl2cmos (A, A_N, Y);
    input A, A_N;
    output Y;

    assign Y = A;

    specify
    endspecify
endmodule
