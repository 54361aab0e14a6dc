// Case of tests/specify.test: one unconditional path for the two arcs of conditional.lib
module cell_c (A, B, Y);
    input A;
    input B;
    output Y;
    assign Y = A ^ B;
    specify
        (A => Y) = (0.2000, 0.2100);
    endspecify
endmodule
