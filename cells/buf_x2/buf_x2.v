// FSCL buffer at twice the current of buf_x1: Y follows A, Y_N its complement.
`timescale 1ns / 1ps
module buf_x2 (A, A_N, Y, Y_N);
    input A, A_N;
    output Y, Y_N;

    assign Y = A;
    assign Y_N = ~A;

    // Delays of the typ_3p30V_27C Liberty tables at input slew 1 ns and load 1 fF, written by char/characterise.py
    specify
        (A => Y) = (0.100, 0.208);
        (A_N => Y) = (0.100, 0.208);
        (A => Y_N) = (0.094, 0.198);
        (A_N => Y_N) = (0.094, 0.198);
    endspecify
endmodule
