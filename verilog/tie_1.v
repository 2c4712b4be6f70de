// ----------------------------------------------------------------------------
// tie_1.v   functional model of the tie cell
// ----------------------------------------------------------------------------
// The model has no delays. Timing comes from the Liberty views.

`timescale 1ns / 1ps

module tie_1 (HI, LO, VGND, VPWR);
    output HI;
    output LO;
    inout  VGND;
    inout  VPWR;

    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
