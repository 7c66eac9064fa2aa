// Input translator: a 3.3 V CMOS input A to the FSCL pair Y, Y_N.
`timescale 1ns / 1ps
module cmos2fscl (A, Y, Y_N);
    input A;
    output Y, Y_N;

    assign Y = A;
    assign Y_N = ~A;

    // Delays of the typ_3p30V_27C Liberty tables at input slew 0.4 ns and load 1 fF, written by char/characterise.py
    specify
        (A => Y) = (0.199, 0.282);
        (A => Y_N) = (-0.076, 0.144);
    endspecify
endmodule
