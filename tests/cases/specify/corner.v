// Case of tests/specify.test: the delays of small.lib at index 1,1
module cell_a (A, Y);
    input A;
    output Y;
    assign Y = ~A;
    specify
        (A => Y) = (0.0100, 0.0200);
    endspecify
endmodule
