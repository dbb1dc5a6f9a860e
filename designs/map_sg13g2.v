// sg13g2 mapping design
module map_sg13g2 (
    input  wire [3:0] data,
    input  wire [1:0] select,
    input  wire [3:0] a,
    input  wire [3:0] b,
    output wire       chosen,
    output wire       parity,
    output wire       any,
    output wire       none,
    output wire       sum,
    output wire       carry
);

    // Pick one of four lanes
    assign chosen = data[select];

    // Reduce the operands
    assign parity = ^(a ^ b);
    assign any = |(a & b);
    assign none = ~(a[0] | b[0] | select[0]);

    // Add one bit
    assign sum = a[1] ^ b[1] ^ a[2];
    assign carry = (a[1] & b[1]) | (a[2] & (a[1] ^ b[1]));

endmodule
