// FSCL AND gate: Y is A and B, Y_N its complement.
`timescale 1ns / 1ps
module and2_x1 (A, A_N, B, B_N, Y, Y_N);
    input A, A_N, B, B_N;
    output Y, Y_N;

    assign Y = A & B;
    assign Y_N = ~(A & B);

    // Delays of the typ_3p30V_27C Liberty tables at input slew 0.05 ns and load 4 fF, written by char/characterise.py
    specify
        (A => Y) = (0.303, 0.357);
        (A_N => Y) = (0.303, 0.357);
        (B => Y) = (0.340, 0.361);
        (B_N => Y) = (0.340, 0.361);
        (A => Y_N) = (0.252, 0.282);
        (A_N => Y_N) = (0.252, 0.282);
        (B => Y_N) = (0.375, 0.769);
        (B_N => Y_N) = (0.375, 0.769);
    endspecify
endmodule
