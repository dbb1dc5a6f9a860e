// Mapping case without logic
module through (
    input  wire a,
    output wire y
);

    assign y = a;

endmodule
