// Mapping case with plain and cleared flops
module registered (
    input  wire clk,
    input  wire reset_n,
    input  wire a,
    input  wire b,
    input  wire c,
    output reg  y,
    output reg  z
);

    reg held;

    // Register the product without a reset
    always @(posedge clk) begin
        held <= a & b;
        y <= held ^ c;
    end

    // Register the choice with a clear
    always @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            z <= 1'b0;
        end else begin
            z <= c ? held : ~a;
        end
    end

endmodule
