// Case of tests/specify.test: the delays of small.lib at index 4,4
module cell_a (A, Y);
    input A;
    output Y;
    assign Y = ~A;
    specify
        (A => Y) = (0.1234, 0.0980);
    endspecify
endmodule
