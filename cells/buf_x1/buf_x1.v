// FSCL buffer: Y follows A, Y_N its complement.
`timescale 1ns / 1ps
module buf_x1 (A, A_N, Y, Y_N);
    input A, A_N;
    output Y, Y_N;

    assign Y = A;
    assign Y_N = ~A;

    // Delays of the typ_3p30V_27C Liberty tables at input slew 1 ns and load 1 fF, written by char/characterise.py
    specify
        (A => Y) = (0.120, 0.224);
        (A_N => Y) = (0.120, 0.224);
        (A => Y_N) = (0.119, 0.231);
        (A_N => Y_N) = (0.119, 0.231);
    endspecify
endmodule
