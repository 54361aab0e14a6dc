// Case of tests/specify.test: the delays of conditional.lib with the two conditions swapped
module cell_c (A, B, Y);
    input A;
    input B;
    output Y;
    assign Y = A ^ B;
    specify
        if (B) (A => Y) = (0.2000, 0.2100);
        if (~B) (A => Y) = (0.1000, 0.1100);
    endspecify
endmodule
