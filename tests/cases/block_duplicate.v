// Two instances named bit0_sum
module top (a, b, c, y, z);
    input a, b, c;
    output y, z;
    wire n;
    snarl__inv_1 bit0_sum (.A(a), .Y(n));
    snarl__a21oi_1 second (.A1(n), .A2(b), .B1(c), .Y(y));
    snarl__inv_1 bit0_sum (.A(b), .Y(z));
endmodule
