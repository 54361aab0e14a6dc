// Case of tests/specify.test: a rise delay 0.1 ps off small.lib
module cell_a (A, Y);
    input A;
    output Y;
    assign Y = ~A;
    specify
        (A => Y) = (0.1235, 0.0980);
    endspecify
endmodule
