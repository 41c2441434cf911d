// ------------------------------------------------------------------------------
// rf_abuf.v: address latch and buffer model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module rf_abuf (
`ifdef USE_POWER_PINS
    inout  VDD,
    inout  VSS,
`endif
    input  A,
    input  CLK,
    output AT,
    output AF
);

    reg state;

    // start state of the sign-off runs (the power-up state is not defined)
    initial state = 1'b0;

    // transparent while CLK is low
    always @(*)
        if (!CLK)
            state = A;

    assign AT = state;
    assign AF = ~state;

endmodule
