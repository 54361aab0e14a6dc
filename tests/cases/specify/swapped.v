// Case of tests/specify.test: rise and fall swapped
module cell_a (A, Y);
    input A;
    output Y;
    assign Y = ~A;
    specify
        (A => Y) = (0.0980, 0.1234);
    endspecify
endmodule
