// ------------------------------------------------------------------------------
// rf_rport.v: three-state read port model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module rf_rport (
`ifdef USE_POWER_PINS
    inout  VDD,
    inout  VSS,
`endif
    input  QB,
    input  RWL,
    input  RWLB,
    output RBL
);

    // RWL and RWLB are a complementary pair; any other pair is undefined
    assign RBL = (RWL & ~RWLB) ? ~QB :
                 (~RWL & RWLB) ? 1'bz : 1'bx;

endmodule
