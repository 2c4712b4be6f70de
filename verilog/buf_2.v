// ----------------------------------------------------------------------------
// buf_2.v   functional model of the two-stage buffer
// ----------------------------------------------------------------------------
// The model has no delays. Timing comes from the Liberty views.

`timescale 1ns / 1ps

module buf_2 (A, VGND, VPWR, X);
    input  A;
    inout  VGND;
    inout  VPWR;
    output X;

    assign X = A;
endmodule
