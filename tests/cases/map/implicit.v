// Mapping case with an implicitly declared net
module implicit (
    input  wire a,
    input  wire b,
    output wire y
);

    assign product = a & b;
    assign y = ~product;

endmodule
