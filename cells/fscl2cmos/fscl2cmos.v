// Output translator: the FSCL pair A, A_N to a 3.3 V CMOS output Y.
`timescale 1ns / 1ps
module fscl2cmos (A, A_N, Y);
    input A, A_N;
    output Y;

    assign Y = A;

    // Delays of the typ_3p30V_27C Liberty tables at input slew 0.05 ns and load 4 fF, written by char/characterise.py
    specify
        (A => Y) = (1.478, 1.423);
        (A_N => Y) = (1.478, 1.423);
    endspecify
endmodule
