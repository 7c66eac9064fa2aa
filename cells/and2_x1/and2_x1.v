// FSCL AND gate: Y is A and B, Y_N its complement.
`timescale 1ns / 1ps
module and2_x1 (A, A_N, B, B_N, Y, Y_N);
    input A, A_N, B, B_N;
    output Y, Y_N;

    assign Y = A & B;
    assign Y_N = ~(A & B);

    // Delays of the typ_3p30V_27C Liberty tables at input slew 0.05 ns and load 2.5 fF, written by char/characterise.py
    specify
        (A => Y) = (0.261, 0.278);
        (A_N => Y) = (0.261, 0.278);
        (B => Y) = (0.281, 0.236);
        (B_N => Y) = (0.281, 0.236);
        (A => Y_N) = (0.197, 0.240);
        (A_N => Y_N) = (0.197, 0.240);
        (B => Y_N) = (0.309, 0.670);
        (B_N => Y_N) = (0.309, 0.670);
    endspecify
endmodule
