// FSCL AND gate of three inputs: Y is A and B and C, Y_N its complement.
`timescale 1ns / 1ps
module and3_x1 (A, A_N, B, B_N, C, C_N, Y, Y_N);
    input A, A_N, B, B_N, C, C_N;
    output Y, Y_N;

    assign Y = A & B & C;
    assign Y_N = ~(A & B & C);

    // Delays of the typ_3p30V_27C Liberty tables at input slew 0.05 ns and load 10 fF, written by char/characterise.py
    specify
        (A => Y) = (0.562, 0.676);
        (A_N => Y) = (0.562, 0.676);
        (B => Y) = (0.579, 0.517);
        (B_N => Y) = (0.579, 0.517);
        (C => Y) = (0.622, 0.645);
        (C_N => Y) = (0.622, 0.645);
        (A => Y_N) = (0.499, 0.631);
        (A_N => Y_N) = (0.499, 0.631);
        (B => Y_N) = (0.659, 1.321);
        (B_N => Y_N) = (0.659, 1.321);
        (C => Y_N) = (0.827, 1.711);
        (C_N => Y_N) = (0.827, 1.711);
    endspecify
endmodule
