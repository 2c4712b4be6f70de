* ----------------------------------------------------------------------------
* lsup_dcvs_1.cdl   DCVS low-to-high level shifter, Y = !A
* ----------------------------------------------------------------------------
* Form classic_n11_s1_l7_w0.47_i1 of the DCVS form study, the drawn form with the
* lowest working VDDL at ss (make dcvs-forms, datasheet section 11).

.SUBCKT lsup_dcvs_1 A VDDL VGND VPWR Y

* input inverter on VDDL, PMOS in the VDDL island
XMNI AB A  VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.95 L=0.35
XMPI AB A  VDDL VDDL sky130_fd_pr__pfet_01v8_lvt W=0.8  L=0.35

* lvt pull-downs
XMN1 L  A  VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1.51 L=0.35 m=11
XMN2 R  AB VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1.51 L=0.35 m=11

* hvt cross-coupled pull-ups
XMP1 L  R  VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.47 L=7.0
XMP2 R  L  VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.47 L=7.0

* output inverter on node R
XMNO Y  R  VGND VGND sky130_fd_pr__nfet_01v8     W=1    L=0.18
XMPO Y  R  VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.92 L=0.18

.ENDS lsup_dcvs_1
