// ------------------------------------------------------------------------------
// rf_wldrv.v: word-line driver model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module rf_wldrv (
`ifdef USE_POWER_PINS
    inout  VDD,
    inout  VSS,
`endif
    input  W0,
    input  W1,
    input  W2,
    input  WCK,
    input  R0,
    input  R1,
    input  R2,
    input  RCK,
    output WWL,
    output RWL,
    output RWLB
);

    assign WWL  = WCK & W0 & W1 & W2;
    assign RWL  = RCK & R0 & R1 & R2;
    assign RWLB = ~(RCK & R0 & R1 & R2);

endmodule
