// ------------------------------------------------------------------------------
// rf_cgate.v: clock gate model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module rf_cgate (
`ifdef USE_POWER_PINS
    inout  VDD,
    inout  VSS,
`endif
    input  EN,
    input  CLK,
    output CK
);

    reg enable;

    // start state of the sign-off runs (the power-up state is not defined)
    initial enable = 1'b0;

    // enable latch, transparent while CLK is low
    always @(*)
        if (!CLK)
            enable = EN;

    assign CK = CLK & enable;

endmodule
