* tiny.spice   two devices and one wiring capacitor on node r
.subckt tiny A VDDL VGND VPWR Y
X0 Y r VGND VGND sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.6 as=0.15 ps=1.6 w=0.5 l=0.5
X1 r A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=1 pd=4 as=0.3 ps=2.6 w=1 l=0.5
Cw0 r VGND 2e-15
.ends tiny
