// Small mapping case
module small (
    input  wire a,
    input  wire b,
    input  wire c,
    input  wire select,
    output wire y,
    output wire z
);

    assign y = select ? (a & b) : ~c;
    assign z = a ^ c;

endmodule
