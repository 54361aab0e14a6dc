// Case of tests/specify.test: no specify block
module cell_a (A, Y);
    input A;
    output Y;
    assign Y = ~A;
endmodule
