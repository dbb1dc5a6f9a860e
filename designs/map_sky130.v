// sky130 mapping design
module map_sky130 (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       carry_in,
    input  wire       select,
    output wire       sum,
    output wire       carry_out,
    output wire       parity,
    output wire       any,
    output wire       chosen,
    output wire       none
);

    // Add one bit
    assign sum = a[0] ^ b[0] ^ carry_in;
    assign carry_out = (a[0] & b[0]) | (carry_in & (a[0] ^ b[0]));

    // Reduce the operands
    assign parity = ^a;
    assign any = |(a & b);
    assign none = ~(a[1] | a[2] | b[1] | b[2] | select);

    // Pick between two lanes
    assign chosen = select ? ~a[3] : ~b[3];

endmodule
