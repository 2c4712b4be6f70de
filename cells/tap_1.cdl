* ----------------------------------------------------------------------------
* tap_1.cdl   n-well and substrate tie cell
* ----------------------------------------------------------------------------

* The taps are wires in the netlist: the n-well is VPWR and the substrate VGND.
.SUBCKT tap_1 VGND VPWR
.ENDS tap_1
