// Input translator: a 3.3 V CMOS input A to the FSCL pair Y, Y_N.
`timescale 1ns / 1ps
module cmos2fscl (A, Y, Y_N);
    input A;
    output Y, Y_N;

    assign Y = A;
    assign Y_N = ~A;

    specify
    endspecify
endmodule
