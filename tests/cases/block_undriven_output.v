// Output port z on its own net, which nothing drives
module top (a, b, c, y, z);
    input a, b, c;
    output y, z;
    wire n;
    snarl__inv_1 first (.A(a), .Y(n));
    snarl__a21oi_1 second (.A1(n), .A2(b), .B1(c), .Y(y));
endmodule
