// FSCL AND gate: Y is A and B, Y_N its complement.
`timescale 1ns / 1ps
module and2_x1 (A, A_N, B, B_N, Y, Y_N);
    input A, A_N, B, B_N;
    output Y, Y_N;

    assign Y = A & B;
    assign Y_N = ~(A & B);

    // Delays of the typ_3p30V_27C Liberty tables at input slew 0.05 ns and load 4 fF, written by char/characterise.py
    specify
        (A => Y) = (0.291, 0.315);
        (A_N => Y) = (0.291, 0.315);
        (B => Y) = (0.314, 0.279);
        (B_N => Y) = (0.314, 0.279);
        (A => Y_N) = (0.226, 0.280);
        (A_N => Y_N) = (0.226, 0.280);
        (B => Y_N) = (0.341, 0.706);
        (B_N => Y_N) = (0.341, 0.706);
    endspecify
endmodule
