// ----------------------------------------------------------------------------
// lsup_scc_1.v   functional model of the SCC level shifter
// ----------------------------------------------------------------------------
// The model has no delays. Timing comes from the Liberty views. A is a VDDL
// signal and Y a VPWR signal; the model sees only their logic values.

`timescale 1ns / 1ps

module lsup_scc_1 (A, VDDL, VGND, VPWR, Y);
    input  A;
    inout  VDDL;
    inout  VGND;
    inout  VPWR;
    output Y;

    assign Y = ~A;
endmodule
