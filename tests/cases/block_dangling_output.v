// The second gate drives a dangling wire instead of output port y
module top (a, b, c, y);
    input a, b, c;
    output y;
    wire n, dangling;
    snarl__inv_1 first (.A(a), .Y(n));
    snarl__a21oi_1 second (.A1(n), .A2(b), .B1(c), .Y(dangling));
endmodule
