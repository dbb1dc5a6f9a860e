// Mapping case of a single flop
module one_flop (
    input  wire clk,
    input  wire d,
    output reg  q
);

    // Register the input
    always @(posedge clk) begin
        q <= d;
    end

endmodule
