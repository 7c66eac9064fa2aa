// FSCL buffer: Y follows A, Y_N its complement.
`timescale 1ns / 1ps
module buf_x1 (A, A_N, Y, Y_N);
    input A, A_N;
    output Y, Y_N;

    assign Y = A;
    assign Y_N = ~A;

    specify
        (A => Y) = (0.25, 0.25);
        (A => Y_N) = (0.25, 0.25);
    endspecify
endmodule
