// ------------------------------------------------------------------------------
// rf_wdrv.v: column write driver model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module rf_wdrv (
`ifdef USE_POWER_PINS
    inout  VDD,
    inout  VSS,
`endif
    input  WD,
    output WBL,
    output WBLB
);

    assign WBL  = WD;
    assign WBLB = ~WD;

endmodule
