// Two-bit magnitude comparator: gt = (a > b), eq = (a == b), lt = (a < b), with a = {a1, a0} and b = {b1, b0}.
module dustack_block (a1, a0, b1, b0, gt, eq, lt, VDD, VSS, VBN, VBP);
    input a1, a0, b1, b0;
    output gt, eq, lt;
    inout VDD, VSS;
    inout VBN, VBP;  // bias lines, joined to the cells by the flow's straps

    wire a1_p, a1_n, a0_p, a0_n, b1_p, b1_n, b0_p, b0_n;
    wire g1_p, g1_n, l1_p, l1_n, g0_p, g0_n, l0_p, l0_n;
    wire e1_p, e1_n, e0_p, e0_n, e1b_p, e1b_n;
    wire t1_p, t1_n, t2_p, t2_n;
    wire gt_p, gt_n, lt_p, lt_n;
    wire gtb_p, gtb_n, eqb_p, eqb_n, ltb_p, ltb_n;
    wire one_p, one_n;

    // INPUT TRANSLATORS
    cmos2fscl in_a1 (.A(a1), .Y(a1_p), .Y_N(a1_n));
    cmos2fscl in_a0 (.A(a0), .Y(a0_p), .Y_N(a0_n));
    cmos2fscl in_b1 (.A(b1), .Y(b1_p), .Y_N(b1_n));
    cmos2fscl in_b0 (.A(b0), .Y(b0_p), .Y_N(b0_n));

    // BIT COMPARISONS
    and2_x1 cmp_g1 (.A(a1_p), .A_N(a1_n), .B(b1_n), .B_N(b1_p), .Y(g1_p), .Y_N(g1_n));  // a1 & !b1
    and2_x1 cmp_l1 (.A(a1_n), .A_N(a1_p), .B(b1_p), .B_N(b1_n), .Y(l1_p), .Y_N(l1_n));  // !a1 & b1
    and2_x1 cmp_g0 (.A(a0_p), .A_N(a0_n), .B(b0_n), .B_N(b0_p), .Y(g0_p), .Y_N(g0_n));  // a0 & !b0
    and2_x1 cmp_l0 (.A(a0_n), .A_N(a0_p), .B(b0_p), .B_N(b0_n), .Y(l0_p), .Y_N(l0_n));  // !a0 & b0

    // BIT EQUALITY, NOR FROM SWAPPED INPUTS
    and2_x1 nor_e1 (.A(g1_n), .A_N(g1_p), .B(l1_n), .B_N(l1_p), .Y(e1_p), .Y_N(e1_n));
    and2_x1 nor_e0 (.A(g0_n), .A_N(g0_p), .B(l0_n), .B_N(l0_p), .Y(e0_p), .Y_N(e0_n));
    buf_x2 buf_e1 (.A(e1_p), .A_N(e1_n), .Y(e1b_p), .Y_N(e1b_n));  // drives both low-bit gates

    // LOW BIT DECIDES WHEN HIGH BITS ARE EQUAL
    and2_x1 and_t1 (.A(e1b_p), .A_N(e1b_n), .B(g0_p), .B_N(g0_n), .Y(t1_p), .Y_N(t1_n));
    and2_x1 and_t2 (.A(e1b_p), .A_N(e1b_n), .B(l0_p), .B_N(l0_n), .Y(t2_p), .Y_N(t2_n));

    // OR FROM SWAPPED INPUTS AND OUTPUTS
    and2_x1 or_gt (.A(g1_n), .A_N(g1_p), .B(t1_n), .B_N(t1_p), .Y(gt_n), .Y_N(gt_p));
    and2_x1 or_lt (.A(l1_n), .A_N(l1_p), .B(t2_n), .B_N(t2_p), .Y(lt_n), .Y_N(lt_p));

    // OUTPUT DRIVERS AND TRANSLATORS
    // The tie holds C of the equality gate, which drives its translator without a buffer
    tie one (.Y(one_p), .Y_N(one_n));
    buf_x1 buf_gt (.A(gt_p), .A_N(gt_n), .Y(gtb_p), .Y_N(gtb_n));
    and3_x1 and_eq (.A(e1_p), .A_N(e1_n), .B(e0_p), .B_N(e0_n), .C(one_p), .C_N(one_n), .Y(eqb_p), .Y_N(eqb_n));
    buf_x1 buf_lt (.A(lt_p), .A_N(lt_n), .Y(ltb_p), .Y_N(ltb_n));
    fscl2cmos out_gt (.A(gtb_p), .A_N(gtb_n), .Y(gt));
    fscl2cmos out_eq (.A(eqb_p), .A_N(eqb_n), .Y(eq));
    fscl2cmos out_lt (.A(ltb_p), .A_N(ltb_n), .Y(lt));
endmodule
