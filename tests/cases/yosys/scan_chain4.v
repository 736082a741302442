// Four-bit register whose scan path shifts si through every stage while se is high.
`default_nettype none

module scan_chain4 (
    input  wire       clk,
    input  wire       se,
    input  wire       si,
    input  wire [3:0] d,
    output wire [3:0] q
);

    reg [3:0] stage;

    always @(posedge clk)
        stage <= se ? {stage[2:0], si} : d;

    assign q = stage;

endmodule

`default_nettype wire
