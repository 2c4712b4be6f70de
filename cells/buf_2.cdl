* ----------------------------------------------------------------------------
* buf_2.cdl   two-stage buffer on VPWR, X = A
* ----------------------------------------------------------------------------

.SUBCKT buf_2 A VGND VPWR X

* first stage, A to AB
XMN1 AB A  VGND VGND sky130_fd_pr__nfet_01v8     W=0.74 L=0.18
XMP1 AB A  VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.92 L=0.18

* second stage, two fingers each
XMN2 X  AB VGND VGND sky130_fd_pr__nfet_01v8     W=0.74 L=0.18 m=2
XMP2 X  AB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.92 L=0.18 m=2

.ENDS buf_2
