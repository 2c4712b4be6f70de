* reading  header gate  MP1/MP2 place  MP1/MP2 gate  cross-coupling
* scc_r01  gnd          header         own           below

.SUBCKT scc_r02 A VDDL VGND VPWR Y wn1=1
XMN1 L  A    VGND VGND sky130_fd_pr__nfet_01v8_lvt W=wn1 L=0.15
.ENDS scc_r02
