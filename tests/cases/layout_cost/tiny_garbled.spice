* tiny_garbled.spice   tiny.spice with a device line cut short
.subckt tiny A VDDL VGND VPWR Y
X0 Y r VGND VGND sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.6 as=0.15 ps=1.6 w=0.5 l=0.5
X1 r A VPWR w=1 l=0.5
Cw0 r VGND 2e-15
.ends tiny
