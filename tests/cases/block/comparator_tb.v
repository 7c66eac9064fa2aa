// Test case: every input state of the block against a > b, a == b and a < b.
`timescale 1ns / 1ps
module comparator_tb;
    reg a1, a0, b1, b0;
    wire gt, eq, lt;
    wire VDD, VSS, VBN, VBP;
    integer state, mismatches;

    dustack_block dut (.a1(a1), .a0(a0), .b1(b1), .b0(b0), .gt(gt), .eq(eq), .lt(lt),
                       .VDD(VDD), .VSS(VSS), .VBN(VBN), .VBP(VBP));

    initial begin
        mismatches = 0;
        for (state = 0; state < 16; state = state + 1) begin
            {a1, a0, b1, b0} = state;
            #20;
            if (gt !== ({a1, a0} > {b1, b0}) || eq !== ({a1, a0} == {b1, b0}) || lt !== ({a1, a0} < {b1, b0})) begin
                mismatches = mismatches + 1;
                $display("state a=%b%b b=%b%b: gt %b eq %b lt %b", a1, a0, b1, b0, gt, eq, lt);
            end
        end
        $display("states = %0d", state);
        $display("mismatches = %0d", mismatches);
        $finish;
    end
endmodule
