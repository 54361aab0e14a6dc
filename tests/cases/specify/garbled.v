// Case of tests/specify.test: a specify line with one delay
module cell_a (A, Y);
    input A;
    output Y;
    assign Y = ~A;
    specify
        (A => Y) = 0.1234;
    endspecify
endmodule
