// FSCL AND gate: Y is A and B, Y_N its complement.
`timescale 1ns / 1ps
module and2_x1 (A, A_N, B, B_N, Y, Y_N);
    input A, A_N, B, B_N;
    output Y, Y_N;

    assign Y = A & B;
    assign Y_N = ~(A & B);

    // Delays of the typ_3p30V_27C Liberty tables at input slew 0.05 ns and load 4 fF, written by char/characterise.py
    specify
        (A => Y) = (0.289, 0.336);
        (A_N => Y) = (0.289, 0.336);
        (B => Y) = (0.322, 0.304);
        (B_N => Y) = (0.322, 0.304);
        (A => Y_N) = (0.286, 0.331);
        (A_N => Y_N) = (0.286, 0.331);
        (B => Y_N) = (0.406, 0.767);
        (B_N => Y_N) = (0.406, 0.767);
    endspecify
endmodule
