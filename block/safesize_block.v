// ----------------------------------------------------------------------------
// safesize_block.v   reference domain crossing of the row cells
// ----------------------------------------------------------------------------
// Six inputs from the 0.4 V domain, three through each shifter. Both shifters
// invert, so inv_1 restores the sense and buf_2 drives the output port. The
// supplies are joined by the flow (VPWR, VGND and VDDL).

module safesize_block (in_l, out_h, const_hi, const_lo);
    input  [5:0] in_l;
    output [5:0] out_h;
    output       const_hi;
    output       const_lo;

    wire   [5:0] shifted_n;
    wire   [5:0] shifted;

    // SCC shifters
    lsup_scc_1  shift_0 (.A(in_l[0]), .Y(shifted_n[0]));
    lsup_scc_1  shift_1 (.A(in_l[1]), .Y(shifted_n[1]));
    lsup_scc_1  shift_2 (.A(in_l[2]), .Y(shifted_n[2]));

    // DCVS shifters
    lsup_dcvs_1 shift_3 (.A(in_l[3]), .Y(shifted_n[3]));
    lsup_dcvs_1 shift_4 (.A(in_l[4]), .Y(shifted_n[4]));
    lsup_dcvs_1 shift_5 (.A(in_l[5]), .Y(shifted_n[5]));

    // Output stage on VPWR
    inv_1 restore_0 (.A(shifted_n[0]), .Y(shifted[0]));
    inv_1 restore_1 (.A(shifted_n[1]), .Y(shifted[1]));
    inv_1 restore_2 (.A(shifted_n[2]), .Y(shifted[2]));
    inv_1 restore_3 (.A(shifted_n[3]), .Y(shifted[3]));
    inv_1 restore_4 (.A(shifted_n[4]), .Y(shifted[4]));
    inv_1 restore_5 (.A(shifted_n[5]), .Y(shifted[5]));

    buf_2 drive_0 (.A(shifted[0]), .X(out_h[0]));
    buf_2 drive_1 (.A(shifted[1]), .X(out_h[1]));
    buf_2 drive_2 (.A(shifted[2]), .X(out_h[2]));
    buf_2 drive_3 (.A(shifted[3]), .X(out_h[3]));
    buf_2 drive_4 (.A(shifted[4]), .X(out_h[4]));
    buf_2 drive_5 (.A(shifted[5]), .X(out_h[5]));

    // Constant outputs
    tie_1 constant (.HI(const_hi), .LO(const_lo));
endmodule
