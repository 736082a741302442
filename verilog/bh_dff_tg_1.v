// Positive-edge D flip-flop, behavioural model of bh_dff_tg_1.
`timescale 1ns / 1ps
`default_nettype none

module bh_dff_tg_1 (
    input  wire CLK,
    input  wire D,
    output reg  Q
);

    always @(posedge CLK)
        Q <= D;

endmodule

`default_nettype wire
