// FSCL AND gate of three inputs: Y is A and B and C, Y_N its complement.
`timescale 1ns / 1ps
module and3_x1 (A, A_N, B, B_N, C, C_N, Y, Y_N);
    input A, A_N, B, B_N, C, C_N;
    output Y, Y_N;

    assign Y = A & B & C;
    assign Y_N = ~(A & B & C);

    // Delays of the typ_3p30V_27C Liberty tables at input slew 0.05 ns and load 4 fF, written by char/characterise.py
    specify
        (A => Y) = (0.398, 0.442);
        (A_N => Y) = (0.398, 0.442);
        (B => Y) = (0.414, 0.307);
        (B_N => Y) = (0.414, 0.307);
        (C => Y) = (0.464, 0.403);
        (C_N => Y) = (0.464, 0.403);
        (A => Y_N) = (0.363, 0.468);
        (A_N => Y_N) = (0.363, 0.468);
        (B => Y_N) = (0.501, 1.050);
        (B_N => Y_N) = (0.501, 1.050);
        (C => Y_N) = (0.653, 1.409);
        (C_N => Y_N) = (0.653, 1.409);
    endspecify
endmodule
