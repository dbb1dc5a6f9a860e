// sg13g2 mapping design
module map_sg13g2 (
    input  wire [3:0] data,
    input  wire [1:0] select,
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       clk,
    input  wire       reset_n,
    output wire       chosen,
    output wire       parity,
    output wire       any,
    output wire       none,
    output wire       sum,
    output wire       carry,
    output reg        chosen_held,
    output reg  [1:0] count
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

    // Register the choice and count the carries, cleared by reset_n
    always @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            chosen_held <= 1'b0;
            count <= 2'b00;
        end else begin
            chosen_held <= chosen;
            count <= count + {1'b0, carry};
        end
    end

endmodule
