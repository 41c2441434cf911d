// ------------------------------------------------------------------------------
// rf_stcell.v: Schmitt-trigger storage cell model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module rf_stcell (
`ifdef USE_POWER_PINS
    inout  VDD,
    inout  VSS,
`endif
    input  WBL,
    input  WBLB,
    input  WWL,
    output Q,
    output QB
);

    reg state;

    // start state of the sign-off runs (the power-up state is not defined)
    initial state = 1'b0;

    // WBL and WBLB are a complementary pair; any other pair is undefined
    always @(*)
        if (WWL)
            state = (WBL ^ WBLB) ? WBL : 1'bx;

    assign Q  = state;
    assign QB = ~state;

endmodule
