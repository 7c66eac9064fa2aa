// FSCL buffer: Y follows A, Y_N its complement.
`timescale 1ns / 1ps
module buf_x1 (A, A_N, Y, Y_N);
    input A, A_N;
    output Y, Y_N;

    assign Y = A;
    assign Y_N = ~A;

    // Typical fanout-1 delay of the schematic sizing run, until Liberty gives the delays
    specify
        (A => Y) = (0.20, 0.20);
        (A => Y_N) = (0.20, 0.20);
    endspecify
endmodule
