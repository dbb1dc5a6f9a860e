// Mapping case of a single inverter
module one (
    input  wire a,
    output wire y
);

    assign y = ~a;

endmodule
