// ------------------------------------------------------------------------------
// rf_olatch.v: column output latch model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module rf_olatch (
`ifdef USE_POWER_PINS
    inout  VDD,
    inout  VSS,
`endif
    input  RBL0,
    input  RBL1,
    input  HALF,
    input  RCK,
    output RD,
    output RBH0,
    output RBH1
);

    reg state;

    // start state of the sign-off runs (the power-up state is not defined)
    initial state = 1'b0;

    // transparent while RCK is high, from the half that HALF selects
    always @(*)
        if (RCK)
            state = HALF ? RBL1 : RBL0;

    assign RD = state;

    // the holders drive the held value back onto both halves while the latch is shut
    assign RBH0 = RCK ? 1'bz : state;
    assign RBH1 = RCK ? 1'bz : state;

endmodule
