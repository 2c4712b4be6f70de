* ----------------------------------------------------------------------------
* tie_1.cdl   tie-high and tie-low outputs, HI = 1 and LO = 0
* ----------------------------------------------------------------------------

* Each output is driven through a transistor whose gate is the other output.
.SUBCKT tie_1 HI LO VGND VPWR
XMP HI LO VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.92 L=0.18
XMN LO HI VGND VGND sky130_fd_pr__nfet_01v8     W=0.74 L=0.18
.ENDS tie_1
