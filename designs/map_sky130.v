// sky130 mapping design
module map_sky130 (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       carry_in,
    input  wire       select,
    input  wire       clk,
    output wire       sum,
    output wire       carry_out,
    output wire       parity,
    output wire       any,
    output wire       chosen,
    output wire       none,
    output reg        sum_held,
    output reg        chosen_held,
    output reg        parity_late
);

    reg parity_early;

    // Add one bit
    assign sum = a[0] ^ b[0] ^ carry_in;
    assign carry_out = (a[0] & b[0]) | (carry_in & (a[0] ^ b[0]));

    // Reduce the operands
    assign parity = ^a;
    assign any = |(a & b);
    assign none = ~(a[1] | a[2] | b[1] | b[2] | select);

    // Pick between two lanes
    assign chosen = select ? ~a[3] : ~b[3];

    // Register the sum and the choice
    always @(posedge clk) begin
        sum_held <= sum;
        chosen_held <= chosen;
    end

    // Carry the parity through two stages
    always @(posedge clk) begin
        parity_early <= parity;
        parity_late <= parity_early ^ carry_in;
    end

endmodule
