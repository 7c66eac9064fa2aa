// FSCL AND gate: Y is A and B, Y_N its complement.
`timescale 1ns / 1ps
module and2_x1 (A, A_N, B, B_N, Y, Y_N);
    input A, A_N, B, B_N;
    output Y, Y_N;

    assign Y = A & B;
    assign Y_N = ~(A & B);

    specify
    endspecify
endmodule
