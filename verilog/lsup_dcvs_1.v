// ----------------------------------------------------------------------------
// lsup_dcvs_1.v   functional model of the DCVS level shifter
// ----------------------------------------------------------------------------
// The model has no delays. Timing comes from the Liberty views. A is a VDDL
// signal and Y a VPWR signal; the model sees only their logic values.

`timescale 1ns / 1ps

module lsup_dcvs_1 (A, VDDL, VGND, VPWR, Y);
    input  A;
    inout  VDDL;
    inout  VGND;
    inout  VPWR;
    output Y;

    assign Y = ~A;
endmodule
