* ----------------------------------------------------------------------------
* inv_1.cdl   inverter on VPWR, Y = !A
* ----------------------------------------------------------------------------

.SUBCKT inv_1 A VGND VPWR Y
XMN Y A VGND VGND sky130_fd_pr__nfet_01v8     W=0.74 L=0.18
XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.92 L=0.18
.ENDS inv_1
