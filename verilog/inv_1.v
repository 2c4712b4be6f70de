// ----------------------------------------------------------------------------
// inv_1.v   functional model of the inverter
// ----------------------------------------------------------------------------
// The model has no delays. Timing comes from the Liberty views.

`timescale 1ns / 1ps

module inv_1 (A, VGND, VPWR, Y);
    input  A;
    inout  VGND;
    inout  VPWR;
    output Y;

    assign Y = ~A;
endmodule
