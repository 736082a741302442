// Four-stage shift register with enabled feedback into the first stage.
`default_nettype none

module shift4 (
    input  wire clk,
    input  wire en,
    input  wire din,
    output wire dout
);

    reg [3:0] stage;

    always @(posedge clk)
        stage <= {stage[2:0], din ^ (en & stage[3])};

    assign dout = stage[3];

endmodule

`default_nettype wire
