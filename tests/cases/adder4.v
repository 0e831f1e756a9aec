// adder4 four-bit ripple adder

module adder4 (A, B, CI, S, CO);
    input [3:0] A;
    input [3:0] B;
    input CI;
    output [3:0] S;
    output CO;

    wire high, low;
    wire carry1_n, carry2, carry3_n;
    wire bit0_nand, bit0_xnor, bit0_sum_nand;
    wire bit1_nand, bit1_xnor, bit1_sum_nor, bit1_a_n, bit1_b_n;
    wire bit2_nand, bit2_xnor, bit2_sum_nand;
    wire bit3_nand, bit3_xnor, bit3_sum_nor, bit3_a_n, bit3_b_n;

    snarl__conb_1 tie (.HI(high), .LO(low));

    // The inverting majority gives the carry in alternate polarity, so an odd
    // bit takes the complemented carry and inverts its operands to give the
    // true carry again. A sum is XNOR(A, B) combined with the carry by a
    // NAND and o21ai_1 pair on even bits and a NOR and a21oi_1 pair on odd bits.

    // Bit 0, true carry in
    snarl__a21oi_1 bit0_ab_nand (.A1(A[0]), .A2(B[0]), .B1(low), .Y(bit0_nand));
    snarl__o21ai_1 bit0_ab_xnor (.A1(A[0]), .A2(B[0]), .B1(bit0_nand), .Y(bit0_xnor));
    snarl__a21oi_1 bit0_sc_nand (.A1(bit0_xnor), .A2(CI), .B1(low), .Y(bit0_sum_nand));
    snarl__o21ai_1 bit0_sum (.A1(bit0_xnor), .A2(CI), .B1(bit0_sum_nand), .Y(S[0]));
    snarl__maj3i_1 bit0_carry (.A(A[0]), .B(B[0]), .CIN(CI), .Y(carry1_n));

    // Bit 1, complemented carry in
    snarl__a21oi_1 bit1_ab_nand (.A1(A[1]), .A2(B[1]), .B1(low), .Y(bit1_nand));
    snarl__o21ai_1 bit1_ab_xnor (.A1(A[1]), .A2(B[1]), .B1(bit1_nand), .Y(bit1_xnor));
    snarl__o21ai_1 bit1_sc_nor (.A1(bit1_xnor), .A2(carry1_n), .B1(high), .Y(bit1_sum_nor));
    snarl__a21oi_1 bit1_sum (.A1(bit1_xnor), .A2(carry1_n), .B1(bit1_sum_nor), .Y(S[1]));
    snarl__inv_1 bit1_a_inv (.A(A[1]), .Y(bit1_a_n));
    snarl__inv_1 bit1_b_inv (.A(B[1]), .Y(bit1_b_n));
    snarl__maj3i_1 bit1_carry (.A(bit1_a_n), .B(bit1_b_n), .CIN(carry1_n), .Y(carry2));

    // Bit 2, true carry in
    snarl__a21oi_1 bit2_ab_nand (.A1(A[2]), .A2(B[2]), .B1(low), .Y(bit2_nand));
    snarl__o21ai_1 bit2_ab_xnor (.A1(A[2]), .A2(B[2]), .B1(bit2_nand), .Y(bit2_xnor));
    snarl__a21oi_1 bit2_sc_nand (.A1(bit2_xnor), .A2(carry2), .B1(low), .Y(bit2_sum_nand));
    snarl__o21ai_1 bit2_sum (.A1(bit2_xnor), .A2(carry2), .B1(bit2_sum_nand), .Y(S[2]));
    snarl__maj3i_1 bit2_carry (.A(A[2]), .B(B[2]), .CIN(carry2), .Y(carry3_n));

    // Bit 3, complemented carry in
    snarl__a21oi_1 bit3_ab_nand (.A1(A[3]), .A2(B[3]), .B1(low), .Y(bit3_nand));
    snarl__o21ai_1 bit3_ab_xnor (.A1(A[3]), .A2(B[3]), .B1(bit3_nand), .Y(bit3_xnor));
    snarl__o21ai_1 bit3_sc_nor (.A1(bit3_xnor), .A2(carry3_n), .B1(high), .Y(bit3_sum_nor));
    snarl__a21oi_1 bit3_sum (.A1(bit3_xnor), .A2(carry3_n), .B1(bit3_sum_nor), .Y(S[3]));
    snarl__inv_1 bit3_a_inv (.A(A[3]), .Y(bit3_a_n));
    snarl__inv_1 bit3_b_inv (.A(B[3]), .Y(bit3_b_n));
    snarl__maj3i_1 bit3_carry (.A(bit3_a_n), .B(bit3_b_n), .CIN(carry3_n), .Y(CO));
endmodule
